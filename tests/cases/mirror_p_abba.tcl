cascode_mirror {
    name     mirror_p_abba
    device   sg13_hv_pmos
    w        40
    l        1
    fingers  4
    pattern  ABBA
}
