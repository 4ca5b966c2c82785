# The pattern of the pump's sink group: reference XSR, down sink XSD and replica sink XSDR under their cascodes
cascode_mirror {
    name       mirror_n_sink
    device     sg13_hv_nmos
    w          10
    l          1
    fingers    2
    cascode_w  10
    cascode_l  0.5
    pattern    BBBBCBBBCBBBACABBBCBBBCBBBB
}
