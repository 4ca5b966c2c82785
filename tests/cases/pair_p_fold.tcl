# A split pair patterned for the amplifier's cascodes XAC1 and XAC2, whose sources are the two folds, not at their size
pair {
    name     pair_p_fold
    device   sg13_hv_pmos
    w        32
    l        1
    fingers  2
    pattern  ABBA
    sources  split
}
