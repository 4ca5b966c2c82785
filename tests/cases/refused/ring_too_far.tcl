cascode_mirror {
    name    refused_ring_too_far
    device  sg13_hv_pmos
    w       48
    l       1
    fingers 8
    pattern ABBA/BAAB
}
