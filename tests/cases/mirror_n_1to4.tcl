cascode_mirror {
    name     mirror_n_1to4
    device   sg13_hv_nmos
    w        40
    l        1
    fingers  4
    pattern  BBABB
}
