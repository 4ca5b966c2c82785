cascode_mirror {
    name      mirror_p_min
    device    sg13_hv_pmos
    w         0.3
    l         0.4
    fingers   1
    pattern   AB/BA
    dummies   2
    tap_pitch 5
}
