# Four rows of PMOS units without a ring, drawn as before and never measured
cascode_mirror {
    name    reach_ring_none
    device  sg13_hv_pmos
    w       16
    l       1
    fingers 4
    pattern ABBA/BAAB/ABBA/BAAB
    ring    none
}
