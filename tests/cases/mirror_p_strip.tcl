# Four rows of PMOS units, too far from the ring without an ntap strip
cascode_mirror {
    name     mirror_p_strip
    device   sg13_hv_pmos
    w        16
    l        1
    fingers  4
    pattern  ABBA/BAAB/ABBA/BAAB
}
