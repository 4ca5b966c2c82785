# Sized like the amplifier's input pair XAN1 and XAN2
pair {
    name     pair_n_input
    device   sg13_hv_nmos
    w        25
    l        4
    fingers  2
    pattern  AB/BA
}
