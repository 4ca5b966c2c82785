# Matched pair of four-segment strings
rppd_array {
    name res_series
    device rppd
    w 1.0
    l 4.0
    pattern ABBAABBA
    join {A series B series}
}
