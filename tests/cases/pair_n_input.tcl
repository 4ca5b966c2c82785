# An input pair patterned for the amplifier, not at its size
pair {
    name     pair_n_input
    device   sg13_hv_nmos
    w        25
    l        4
    fingers  2
    pattern  AB/BA
}
