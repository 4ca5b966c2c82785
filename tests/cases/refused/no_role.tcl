cascode_mirror {
    name    refused_no_role
    device  sg13_hv_nmos
    w       10
    l       2
    pattern ABEA
}
