pair {
    name     pair_n_inter
    device   sg13_hv_nmos
    w        10
    l        1
    fingers  2
    pattern  ABBAABBA
}
