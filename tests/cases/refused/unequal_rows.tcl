cascode_mirror {
    name    refused_unequal_rows
    device  sg13_hv_nmos
    w       10
    l       2
    pattern ABBA/BAB
}
