* Device rows with fingers, copies, a long gate and gates on the rails

.subckt rows_fingers vdd vss a y
XP1 y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2 m=2
XN1 y a vss vss sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XP2 z y vdd vdd sg13_hv_pmos w=6u l=0.5u ng=3 m=1
XN2 z y vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XN3 z vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP3 z vss vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends
