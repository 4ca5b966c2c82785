cascode_mirror {
    name     odd_n
    device   sg13_hv_nmos
    w        3
    l        0.5
    fingers  3
    pattern  BABAB
    ring     none
}
