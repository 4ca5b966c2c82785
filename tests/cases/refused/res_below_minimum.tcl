rppd_array {
    name    refused_res_below_minimum
    device  rppd
    w       0.45
    l       2
    pattern A
}
