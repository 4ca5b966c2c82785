cmim_array {
    name    refused_cap_off_centre
    device  cap_cmim
    w       2
    l       2
    pattern UCB/CAC/UBC
}
