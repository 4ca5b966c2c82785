cascode_mirror {
    name    refused_zero_fingers
    device  sg13_hv_nmos
    w       10
    l       2
    fingers 0
    pattern ABBA
}
