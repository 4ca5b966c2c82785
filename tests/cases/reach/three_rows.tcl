# Three rows of PMOS units that the ring reaches alone, at 18.12 um
cascode_mirror {
    name    reach_three_rows
    device  sg13_hv_pmos
    w       18
    l       1
    fingers 4
    pattern ABA/BAB/ABA
}
