cascode_mirror {
    name             mirror_p_three
    device           sg13_hv_pmos
    w                4
    l                1
    fingers          2
    cascode_w        4
    cascode_l        0.5
    cascode_fingers  1
    pattern          BCDA/ADCB
}
