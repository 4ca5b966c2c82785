Binary-weighted cap_cmim bank, capacitance at every code

* One copy of the bank per code, each driven at its own top plate. A selected bit's
* bottom plate is grounded through 1 mohm, so that one parameter sets the code. An open
* bit's bottom plate has only 1 Gohm to ground for a DC path, because the cell holds no
* switch and the bench measures it with an ideal open.
.subckt bank_at_code top code=0
X1 top b0 b1 b2 b3 b4 0 cap_bank5

* Ground bit k when bit k of the code is set
R0 b0 0 {floor(code / 1) - 2 * floor(code / 2) ? 1m : 1g}
R1 b1 0 {floor(code / 2) - 2 * floor(code / 4) ? 1m : 1g}
R2 b2 0 {floor(code / 4) - 2 * floor(code / 8) ? 1m : 1g}
R3 b3 0 {floor(code / 8) - 2 * floor(code / 16) ? 1m : 1g}
R4 b4 0 {floor(code / 16) - 2 * floor(code / 32) ? 1m : 1g}
.ends bank_at_code

* Drive one copy at each code from 0 to 31, its top plate at the DC level of a tank fed
* from vdd through its centre tap
V0 top0 0 dc {vdd} ac 1
X0 top0 bank_at_code code=0
V1 top1 0 dc {vdd} ac 1
X1 top1 bank_at_code code=1
V2 top2 0 dc {vdd} ac 1
X2 top2 bank_at_code code=2
V3 top3 0 dc {vdd} ac 1
X3 top3 bank_at_code code=3
V4 top4 0 dc {vdd} ac 1
X4 top4 bank_at_code code=4
V5 top5 0 dc {vdd} ac 1
X5 top5 bank_at_code code=5
V6 top6 0 dc {vdd} ac 1
X6 top6 bank_at_code code=6
V7 top7 0 dc {vdd} ac 1
X7 top7 bank_at_code code=7
V8 top8 0 dc {vdd} ac 1
X8 top8 bank_at_code code=8
V9 top9 0 dc {vdd} ac 1
X9 top9 bank_at_code code=9
V10 top10 0 dc {vdd} ac 1
X10 top10 bank_at_code code=10
V11 top11 0 dc {vdd} ac 1
X11 top11 bank_at_code code=11
V12 top12 0 dc {vdd} ac 1
X12 top12 bank_at_code code=12
V13 top13 0 dc {vdd} ac 1
X13 top13 bank_at_code code=13
V14 top14 0 dc {vdd} ac 1
X14 top14 bank_at_code code=14
V15 top15 0 dc {vdd} ac 1
X15 top15 bank_at_code code=15
V16 top16 0 dc {vdd} ac 1
X16 top16 bank_at_code code=16
V17 top17 0 dc {vdd} ac 1
X17 top17 bank_at_code code=17
V18 top18 0 dc {vdd} ac 1
X18 top18 bank_at_code code=18
V19 top19 0 dc {vdd} ac 1
X19 top19 bank_at_code code=19
V20 top20 0 dc {vdd} ac 1
X20 top20 bank_at_code code=20
V21 top21 0 dc {vdd} ac 1
X21 top21 bank_at_code code=21
V22 top22 0 dc {vdd} ac 1
X22 top22 bank_at_code code=22
V23 top23 0 dc {vdd} ac 1
X23 top23 bank_at_code code=23
V24 top24 0 dc {vdd} ac 1
X24 top24 bank_at_code code=24
V25 top25 0 dc {vdd} ac 1
X25 top25 bank_at_code code=25
V26 top26 0 dc {vdd} ac 1
X26 top26 bank_at_code code=26
V27 top27 0 dc {vdd} ac 1
X27 top27 bank_at_code code=27
V28 top28 0 dc {vdd} ac 1
X28 top28 bank_at_code code=28
V29 top29 0 dc {vdd} ac 1
X29 top29 bank_at_code code=29
V30 top30 0 dc {vdd} ac 1
X30 top30 bank_at_code code=30
V31 top31 0 dc {vdd} ac 1
X31 top31 bank_at_code code=31

* Capacitance from the top plate to bit 0 alone, every bottom plate grounded, taken
* from the current that bit 0 returns
VU topu 0 dc {vdd} ac 1
XU topu unit0 0 0 0 0 0 cap_bank5
VB0 unit0 0 0

.control
set num_threads=1
ac lin 1 100meg 100meg
set analysis = $curplot
let unit = abs(imag(i(vb0))) / (2 * pi * real(frequency)) * 1e15
echo "unit_ff = $&unit"

* Take C = -Im(I) / (2 pi f) from the current of each 1 V source, in fF
let omega = 2 * pi * real(frequency)
let capacitance = vector(32) * 0
let code = 0
while code < 32
  let capacitance[code] = -imag(i(v$&code)) / omega * 1e15
  let code = code + 1
end

* Write one row per code, as code and fF
setplot new
let code = vector(32)
let capacitance = {$analysis}.capacitance
setscale code
wrdata cap_bank.txt capacitance
.endc
.end
