# Rows with fingers and copies

name rows_fingers
netlist tests/cases/rows/rows_fingers.spice
rails {top vdd bottom vss}
ports {a left y right}
top {XP1 XP1 XP2 XP3 -}
bottom {XN1 - XN2 XN3 -}
