# 3-bit bank at the kit's smallest unit
cmim_array {
    name cap_bank3
    device cap_cmim
    w 2.0
    l 2.0
    pattern UCB/CAC/BCU
}
