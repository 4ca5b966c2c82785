pair {
    name    refused_odd_step
    device  sg13_hv_pmos
    w       2
    l       0.405
    fingers 2
    pattern ABBA
}
