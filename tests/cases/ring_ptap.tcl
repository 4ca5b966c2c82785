guard_ring {
    name      ring_ptap
    ring      ptap
    inner_w   12
    inner_h   8
    tap_pitch 2.0
}
