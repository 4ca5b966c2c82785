# 5-bit tuning bank, 3 x 3 um units, four unused corners
cmim_array {
    name cap_bank5
    device cap_cmim
    w 3.0
    l 3.0
    pattern UEEEEEU/DEDEDED/CBCACBC/DEDEDED/UEEEEEU
}
