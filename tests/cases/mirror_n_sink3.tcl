# The pattern of the pump's sink group of mirror_n_sink as three rows of nine, with a ptap strip between its tiers
cascode_mirror {
    name       mirror_n_sink3
    device     sg13_hv_nmos
    w          10
    l          1
    fingers    2
    cascode_w  10
    cascode_l  0.5
    pattern    BBCBBBCBB/BBBACABBB/BBCBBBCBB
}
