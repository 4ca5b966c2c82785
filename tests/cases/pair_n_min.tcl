pair {
    name     pair_n_min
    device   sg13_hv_nmos
    w        0.3
    l        0.45
    fingers  1
    pattern  ABBA
    sources  split
}
