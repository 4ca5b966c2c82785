cascode_mirror {
    name    refused_off_grid
    device  sg13_hv_nmos
    w       10
    l       2
    fingers 3
    pattern ABBA
}
