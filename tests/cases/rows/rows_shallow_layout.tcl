# Rows over a one-level channel

name rows_shallow
netlist tests/cases/rows/rows_shallow.spice
rails {top vdd bottom vss}
ports {a left}
top {XP1}
bottom {XN1}
