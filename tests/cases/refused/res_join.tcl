rppd_array {
    name    refused_res_join
    device  rppd
    w       0.5
    l       2
    pattern ABBA
    join    {A serial}
}
