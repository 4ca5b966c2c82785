* Device rows over a channel of one level, two gate capacitors on one net

.subckt rows_shallow vdd vss a
XP1 vdd a vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XN1 vss a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
