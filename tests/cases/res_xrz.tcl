# Zero resistor XRZ of the pump, about 10 kohm
rppd_array {
    name res_xrz
    device rppd
    w 0.5
    l 19.0
    pattern A
}
