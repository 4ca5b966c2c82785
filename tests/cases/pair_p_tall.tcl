# One long row of tall PMOS units, whose middles need an ntap column
pair {
    name     pair_p_tall
    device   sg13_hv_pmos
    w        84
    l        1
    fingers  2
    pattern  ABBAABBA
}
