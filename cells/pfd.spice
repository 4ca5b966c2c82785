* Phase-frequency detector

.subckt pfd vdd vss ref fb up upb dn dnb

* Arm the up flip-flop while ref is low, clear it on reset
XM_up_pclk precharge_up ref vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_up_prst arm_up rst precharge_up vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_up_nrst arm_up rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Set the up state on the rising edge of ref
XM_up_parm stateb_up arm_up vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM_up_nclk stateb_up ref stack_up vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM_up_narm stack_up arm_up vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Invert and hold the up state
* The inverter is wide because state_up crosses to the reset gates, and its wiring
* would otherwise stretch the reset pulse after layout.
* Keep the weak keeper. With ref low and arm_up high nothing else drives
* stateb_up, and a pulse held for microseconds would rest on stored charge.
XM_up_pq state_up stateb_up vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 m=1
XM_up_nq state_up stateb_up vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1 m=1
XM_up_pkeep stateb_up state_up vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XM_up_nkeep stateb_up state_up vss vss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* Buffer the up state for the drivers
* Tap stateb_up, not the node that feeds the reset gate, so the gate's Miller
* load does not move the output edge with the other flip-flop's timing.
XM_up_pbuf copy_up stateb_up vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM_up_nbuf copy_up stateb_up vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Split into inverting and pass branches
* The transmission gate is sized to match the inverter delay, which aligns the
* crossings of up and upb.
XM_up_pa1 inverted_up copy_up vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XM_up_na1 inverted_up copy_up vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XM_up_ntg passed_up vdd copy_up vss sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
XM_up_ptg passed_up vss copy_up vdd sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1
* Predrive both branches
* The pull-down of predrive_up and the pull-up of predrive_upb are a little
* stronger than the rest. This widens the up pulse by the few picoseconds that
* the heavier PMOS switch load takes from it, so a zero phase error gives no charge.
XM_up_pa2 predrive_upb inverted_up vdd vdd sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
XM_up_na2 predrive_upb inverted_up vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XM_up_pb2 predrive_up passed_up vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XM_up_nb2 predrive_up passed_up vss vss sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
* Drive up and upb
XM_up_po up predrive_up vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM_up_no up predrive_up vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XM_up_pob upb predrive_upb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM_up_nob upb predrive_upb vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* Arm the dn flip-flop while fb is low, clear it on reset
XM_dn_pclk precharge_dn fb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_dn_prst arm_dn rst precharge_dn vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_dn_nrst arm_dn rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Set the dn state on the rising edge of fb
XM_dn_parm stateb_dn arm_dn vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM_dn_nclk stateb_dn fb stack_dn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM_dn_narm stack_dn arm_dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Invert and hold the dn state
* The inverter is wide because state_dn crosses to the reset gates, and its wiring
* would otherwise stretch the reset pulse after layout.
* Keep the weak keeper. With fb low and arm_dn high nothing else drives
* stateb_dn, and a pulse held for microseconds would rest on stored charge.
XM_dn_pq state_dn stateb_dn vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 m=1
XM_dn_nq state_dn stateb_dn vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1 m=1
XM_dn_pkeep stateb_dn state_dn vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XM_dn_nkeep stateb_dn state_dn vss vss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* Buffer the dn state for the drivers
* Tap stateb_dn, not the node that feeds the reset gate, so the gate's Miller
* load does not move the output edge with the other flip-flop's timing.
XM_dn_pbuf copy_dn stateb_dn vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM_dn_nbuf copy_dn stateb_dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Split into inverting and pass branches
* The transmission gate is sized to match the inverter delay, which aligns the
* crossings of dn and dnb.
XM_dn_pa1 inverted_dn copy_dn vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XM_dn_na1 inverted_dn copy_dn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XM_dn_ntg passed_dn vdd copy_dn vss sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
XM_dn_ptg passed_dn vss copy_dn vdd sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1
* Predrive both branches
XM_dn_pa2 predrive_dnb inverted_dn vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XM_dn_na2 predrive_dnb inverted_dn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XM_dn_pb2 predrive_dn passed_dn vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XM_dn_nb2 predrive_dn passed_dn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
* Drive dn and dnb
* Strong pull-ups and weak pull-downs make dn and dnb cross high, so the NMOS
* steering switch being turned on conducts before the other turns off. A pair
* crossing at mid-supply leaves both off and the sink drain discharges each edge.
* The pull-down width sets how the offset charge moves with supply. At 0.4 um the
* down pulse narrowed at 3.6 V and the offset charge rose by up to 0.7 fC from
* 3.0 to 3.6 V.
XM_dn_po dn predrive_dn vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XM_dn_no dn predrive_dn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XM_dn_pob dnb predrive_dnb vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XM_dn_nob dnb predrive_dnb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* Detect both states set
XM_rst_pa rstb state_up vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_rst_pb rstb state_dn vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XM_rst_na rstb state_up nand_stack vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM_rst_nb nand_stack state_dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Delay the reset
* The gate capacitor on rstb is the delay element, because a delay set by a node
* that the cell's wiring also loads stretched after layout: the former narrow, long
* pull-up on rst (0.4/1 um) gave an extracted pulse of 0.8 to 1.8 ns against 0.37 to
* 0.81 ns on the schematic. The pulse must still outlast the driver edges so that
* the later of up and dn is not cut short.
XM_del_c vss rstb vss vss sg13_hv_nmos w=2u l=2.3u ng=1 m=1
XM_del_p rst rstb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM_del_n rst rstb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends pfd
