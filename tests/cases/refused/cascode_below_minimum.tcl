cascode_mirror {
    name      refused_cascode_below_minimum
    device    sg13_hv_nmos
    w         10
    l         1
    fingers   2
    cascode_w 10
    cascode_l 0.4
    pattern   ABBA
}
