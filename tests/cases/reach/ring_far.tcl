# Two rows of wide PMOS units, 20.100 um from the ring without an inner strip
cascode_mirror {
    name    reach_ring_far
    device  sg13_hv_pmos
    w       48
    l       1
    fingers 8
    pattern ABBA/BAAB
}
