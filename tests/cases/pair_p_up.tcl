# The pattern of the pump's up device XPU (16 units) and replica XPR (4 units)
pair {
    name     pair_p_up
    device   sg13_hv_pmos
    w        8
    l        0.5
    fingers  2
    pattern  AABAAAABAA/AAAABBAAAA
}
