cascode_mirror {
    name    refused_unknown_key
    device  sg13_hv_nmos
    w       10
    l       2
    finger  2
    pattern ABBA
}
