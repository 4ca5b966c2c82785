# PFD device rows

name pfd
netlist cells/pfd.spice
rails {top vdd bottom vss}
ports {ref left up left upb left fb right dn right dnb right}
pairs {{up upb} {dn dnb}}

# Up drivers, up flip-flop, reset, then the down side as their mirror image
top {
    XM_up_pob XM_up_po XM_up_pb2 XM_up_pa2 XM_up_ptg XM_up_pa1 XM_up_pbuf |
    XM_up_pclk XM_up_prst XM_up_parm XM_up_pkeep XM_up_pq |
    XM_rst_pa XM_del_p - XM_rst_pb |
    {XM_dn_pq flip} {XM_dn_pkeep flip} {XM_dn_parm flip} {XM_dn_prst flip} {XM_dn_pclk flip} |
    {XM_dn_pbuf flip} {XM_dn_pa1 flip} {XM_dn_ptg flip} {XM_dn_pa2 flip} {XM_dn_pb2 flip} {XM_dn_po flip} {XM_dn_pob flip}
}
bottom {
    XM_up_nob XM_up_no XM_up_nb2 XM_up_na2 XM_up_ntg XM_up_na1 XM_up_nbuf |
    XM_up_nclk XM_up_nrst {XM_up_narm flip} XM_up_nkeep XM_up_nq |
    XM_rst_na XM_del_n XM_del_c {XM_rst_nb flip} |
    {XM_dn_nq flip} {XM_dn_nkeep flip} XM_dn_narm {XM_dn_nrst flip} {XM_dn_nclk flip} |
    {XM_dn_nbuf flip} {XM_dn_na1 flip} {XM_dn_ntg flip} {XM_dn_na2 flip} {XM_dn_nb2 flip} {XM_dn_no flip} {XM_dn_nob flip}
}
