pair {
    name    refused_pair_centroid
    device  sg13_hv_pmos
    w       4
    l       1
    pattern ABAB
}
