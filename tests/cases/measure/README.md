# Measurement test inputs

These files are generated. `tclsh make_inputs.tcl` in this folder writes static.txt,
garbled.txt, nan.txt, short.txt, gap.txt, empty.txt and blank.txt, and
`ngspice -b pulse.sp` writes pulse.txt (a 100 uA, 2 ns current pulse). Both follow the
column layout of ngspice's `wrdata`.
