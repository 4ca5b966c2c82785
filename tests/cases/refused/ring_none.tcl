guard_ring {
    name    refused_ring_none
    ring    none
    inner_w 4
    inner_h 4
}
