cascode_mirror {
    name    refused_gencell_clamp
    device  sg13_hv_nmos
    w       900
    l       1
    fingers 30
    pattern ABBA
}
