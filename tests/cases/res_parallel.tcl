# Matched pair of parallel segments in two rows
rppd_array {
    name res_parallel
    device rppd
    w 0.5
    l 2.0
    pattern ABBA/BAAB
    join {A parallel B parallel}
}
