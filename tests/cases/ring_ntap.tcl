guard_ring {
    name    ring_ntap
    ring    ntap
    inner_w 6.5
    inner_h 10
}
