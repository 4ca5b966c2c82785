guard_ring {
    name    refused_ring_below_minimum
    ring    ntap
    inner_w 4
    inner_h 0.55
}
