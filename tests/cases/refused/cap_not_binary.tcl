cmim_array {
    name    refused_cap_not_binary
    device  cap_cmim
    w       2
    l       2
    pattern UCB/CAC/BCC
}
