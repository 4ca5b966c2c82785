cascode_mirror {
    name     mirror_n_min
    device   sg13_hv_nmos
    w        0.6
    l        0.45
    fingers  2
    pattern  ABBA
}
