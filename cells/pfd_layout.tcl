# PFD device rows

name pfd
netlist cells/pfd.spice
rails {top vdd bottom vss}
ports {ref left fb left up right upb right dn right dnb right}
pairs {{up upb} {dn dnb}}

# Up flip-flop and drivers, reset, then the down side in the same order
top {
    XM_up_pclk XM_up_prst XM_up_parm XM_up_pq XM_up_pkeep XM_up_pbuf XM_up_pa1 XM_up_ptg
    XM_up_pa2 XM_up_pb2 XM_up_po XM_up_pob
    XM_rst_pa XM_rst_pb XM_del_p
    XM_dn_pclk XM_dn_prst XM_dn_parm XM_dn_pq XM_dn_pkeep XM_dn_pbuf XM_dn_pa1 XM_dn_ptg
    XM_dn_pa2 XM_dn_pb2 XM_dn_po XM_dn_pob
}
bottom {
    XM_up_nclk XM_up_nrst {XM_up_narm flip} XM_up_nq XM_up_nkeep XM_up_nbuf XM_up_na1 XM_up_ntg
    XM_up_na2 XM_up_nb2 XM_up_no XM_up_nob
    XM_rst_na {XM_rst_nb flip} XM_del_n
    XM_dn_nclk XM_dn_nrst {XM_dn_narm flip} XM_dn_nq XM_dn_nkeep XM_dn_nbuf XM_dn_na1 XM_dn_ntg
    XM_dn_na2 XM_dn_nb2 XM_dn_no XM_dn_nob
}
