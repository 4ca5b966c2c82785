cascode_mirror {
    name    refused_below_minimum
    device  sg13_hv_nmos
    w       0.59
    l       2
    fingers 2
    pattern ABBA
}
