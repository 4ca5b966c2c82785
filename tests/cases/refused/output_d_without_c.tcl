cascode_mirror {
    name    refused_output_d_without_c
    device  sg13_hv_nmos
    w       10
    l       1
    pattern ABBA/BDDB
}
