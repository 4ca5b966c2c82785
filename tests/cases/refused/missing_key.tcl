cascode_mirror {
    name    refused_missing_key
    device  sg13_hv_nmos
    w       10
    pattern ABBA
}
