cascode_mirror {
    name      refused_zero_tap_pitch
    device    sg13_hv_nmos
    w         10
    l         2
    pattern   ABBA
    tap_pitch 0
}
