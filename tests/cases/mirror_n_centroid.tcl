cascode_mirror {
    name      mirror_n_centroid
    device    sg13_hv_nmos
    w         20
    l         1
    fingers   2
    pattern   ABBA/BAAB
    tap_pitch 2.0
}
