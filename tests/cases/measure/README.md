# Measurement test inputs

These files are generated. `tclsh make_inputs.tcl` in this folder writes static.txt,
garbled.txt, nan.txt, short.txt, gap.txt, empty.txt and blank.txt, and
`ngspice -b pulse.sp` writes pulse.txt (a 100 uA, 2 ns current pulse). Both follow the
column layout of ngspice's `wrdata`.

The cap_bank files are in the layout that `benches/cap_bank.sp` writes (code, then
capacitance in fF, one row per code). ngspice-45, with numdgt set to 10 as signoff sets
it, wrote cap_bank_typ.txt, running that deck with the kit's cap_typ models and a
schematic-level cap_bank5 of 31 cap_cmim units (3.0 x 3.0 um) placed in front of it. It
wrote cap_bank_flawed.txt the same way, with a bank that lacks one unit of bit 4 and has
2 fF per unit from each bottom plate and 5 fF from the top plate to body, so the step
from code 15 to 16 is negative. The others were edited by hand from cap_bank_typ.txt, as
follows.

| file | change |
| --- | --- |
| cap_bank_short.txt | last row (code 31) removed |
| cap_bank_garbled.txt | capacitance of code 11 removed |
| cap_bank_nan.txt | capacitance of code 19 replaced by nan |
| cap_bank_order.txt | rows of codes 9 and 10 swapped |
