pair {
    name    refused_pair_sources
    device  sg13_hv_nmos
    w       4
    l       1
    pattern ABBA
    sources both
}
