guard_ring {
    name    refused_ring_device_key
    device  sg13_hv_nmos
    ring    ptap
    inner_w 4
    inner_h 4
}
