# lubra-tiles

lubra-tiles is a Tcl library that draws matched layout primitives for the IHP SG13G2
thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) and for cap_cmim and rppd, and from
them a 3.3 V charge pump with PFD. You describe a cell as one Tcl dict, and the library
draws it with the kit's own Magic device generator, wires it, closes a guard ring around
it and writes every view that a designer needs: layout, GDS, an RC-extracted netlist, LEF,
an xschem symbol and a schematic netlist for LVS.

## Getting started

You need two commands in a fresh clone.

| Command | What it does |
|---|---|
| `make` | Builds every cell of tests/cases: Magic layout (build/mag, one cell per file), GDS (build/gds), RC-extracted netlist (build/rc), schematic netlist (build/netlist), and copies the LEF and symbol into views/. It also exports the charge pump's schematic netlist |
| `make test` | Builds the cells, runs the Tcl unit tests (`tclsh tests/all.tcl`), the layout checker on every case and `signoff run` on `signoff/primitives.toml` and `signoff/cp_pfd.toml`, then prints signoff/pending. `.ci/run` calls exactly this |
| `make check-layout` | Builds the cells and runs the layout checker on every case of tests/cases |

`make characterise` runs the charge pump at all 45 corners of the full-PVT limits and at
one more corner (ff, 3.0 V, -40 C with rppd at its low corner), with the mismatch
samples of the static testbench at tt, 3.0 V, -40 C and ss, 3.0 V, 125 C and those of
the transfer testbench at tt, 3.3 V, 27 C. It is never part of `make test`.

Everything generated is written under build/, which is not committed. The LEF and symbol
in views/ are committed, and the sign-off holds them equal to a fresh build.

## Describing a cell

A case file under tests/cases holds one generator command and its dict. The file name
(without `.tcl`) must equal the cell name.

```tcl
cascode_mirror {
    name     mirror_n_abba
    device   sg13_hv_nmos
    w        40
    l        1
    fingers  4
    pattern  ABBA
}
```

| Key | Meaning | Default |
|---|---|---|
| `name` | Cell name, also the file name of the .mag | required |
| `device` | `sg13_hv_nmos` or `sg13_hv_pmos`, `cap_cmim` for the capacitor array, `rppd` for the resistor array | required |
| `w`, `l` | Width of one unit over all its fingers, and length, in um; for cap_cmim the two sides of a unit, for rppd the width and length of a segment | required |
| `fingers` | Fingers of one unit (MOS generators only) | 1 |
| `pattern` | One letter a unit, rows separated by `/` (`ABBA`, `ABBA/BAAB`), with the letters of the generator | required |
| `dummies` | Dummy units at each row end, at least 1 | 1 |
| `ring` | `ptap`, `ntap` or `none` | `ptap` for NMOS, `ntap` for PMOS |
| `tap_pitch` | Largest distance in um between ring contacts, 0.34 to 12 | densest legal |
| `cascode_w`, `cascode_l`, `cascode_fingers` | Mirror only: width, length and fingers of each cascode unit | the mirror's `w`, `l` and `fingers` |
| `sources` | Pair only: `common` or `split` | `common` |
| `join` | Resistor array only: `series` or `parallel` for each letter, as a list (`A series B parallel`) | `series` for every letter |

A dict is refused before anything is drawn, with one line that names the key and value,
and no file is written. The generator refuses an unknown key, an unknown device, a size
below the kit minimum (L 0.45 um for NMOS, 0.40 um for PMOS, 0.30 um of width per
finger, 2.0 um for a cap_cmim side and 0.5 um for an rppd width or length) for the
devices or the cascodes, a cap_cmim side above the kit's 30 um, a width per finger or a length that is not a
multiple of 10 nm, non-positive `fingers` or `cascode_fingers`, `dummies` of 0, `sources` other than
`common` or `split`, a `tap_pitch` below 0.34 um or above 12 um (beyond 12 um the tap
diffusion between two contacts lies more than 6 um from both, which fails LU.d1), a
pattern letter with no role, a pattern without an A or a B unit, a pattern whose
matched letters do not share one centroid (`AB`, `AAB`, `ABAB`), a mirror pattern with
D units but no C unit, rows of unequal length, a missing key, and any message that the kit's
`magic::gencell` code prints while it checks or draws a unit (the kit clamps a bad value
and goes on drawing, so such a message is treated as a refusal).

Sizes must be multiples of 10 nm, not only of the 5 nm grid, because the kit's
generator draws each half of a device from its centre and rounds it up onto the grid. In
a probe of 35 legal dicts, L 0.405 um came out 0.41 um and 0.915 um of W on three fingers
came out 0.93 um, so LVS failed. Where the error stayed under about 1 % (L 0.505 um
drawn 0.51 um), LVS passed, and the wrong size would have reached the extracted netlist.

### Latch-up reach and inner tap strips

Every unit of a mirror or pair must lie within 20 um of a tap tied to `body`: every
point of its diffusion for PMOS (LU.a), some point of it for NMOS (LU.b). Two probes of
PMOS mirrors with pattern `ABBA/BAAB`, L 1 um and 8 fingers agree with the kit's DRC
deck: at W 44 um the farthest diffusion lies 19.10 um from the ring and DRC passes, at W
48 um it lies 20.10 um away and LU.a fails.

Where the ring alone does not reach every unit, the generator places tap strips of the
ring's kind inside the group, across it between two rows of units or up it between two
inner columns, and joins each one to the ring at both ends in tap and Metal1, so it
shares the ring's tie to `body`. A strip keeps the ring's own clearance on both sides and
adds 0.9 um to the group. The strips are spread evenly and placed symmetric about the
middle of the group, and a set is taken only when the centroid of every letter of each
tier stays where it was. Of those sets, the generator takes the one that adds the least
area and reaches every unit. A strip never goes between a row's end dummy and its first
unit, so every row keeps its end dummies as they were. The build log names the strips
and the reach with and without them:

```
build: mirror_n_sink3 has 1 tap strip(s) between rows and 0 between columns, and its farthest diffusion lies 13.940 um from a tap (20.510 um without inner strips)
```

The pattern of the pump's sink group as three rows of nine (`mirror_n_sink3`) gets one
ptap strip between its mirror and cascode tiers. Four rows of PMOS units
(`mirror_p_strip`, W 16 um, L 1 um, 4 fingers) lie 21.33 um from the ring alone and get
one ntap strip. One row of tall PMOS units (`pair_p_tall`, 42 um a finger) gets one ntap
column in the middle. A cell with `ring none` gets no strip and is not measured. The
kit's generator refuses a unit wider and taller than about 30 um, so a strip on every
side of every unit always reaches it, and the refusal for a unit that no set of strips
reaches is kept only as a guard.

## Cascoded current mirror

The generator `cascode_mirror` draws a wide-swing cascoded mirror. `A` units form the
reference side and `B` units the output side. Letters `C` and `D` add a second and a
third output. Each output's ratio is its count of units over the count of A, so `BBABB`
gives 1:4, and the pattern of the pump's sink group `BBBBCBBBCBBBACABBBCBBBCBBBB` gives
1:10 at `iout` and 1:2.5 at `iout2`. The mirror devices are placed in the pattern's
rows, and the cascodes in the same number of rows above them with the same pattern, each
unit under its own cascode. Every unit of the mirror rows has the size of `w`, `l` and
`fingers`, and every cascode unit that of `cascode_w`, `cascode_l` and
`cascode_fingers`. Both kinds of unit are centred on one column pitch, set by the wider
of the two. Each row ends in dummy units of its own kind, whose gate, source and drain
are tied to `body`. The centroids of A, B and the C and D in use must coincide, and D
needs C.

```tcl
cascode_mirror {
    name       mirror_n_sink
    device     sg13_hv_nmos
    w          10
    l          1
    fingers    2
    cascode_w  10
    cascode_l  0.5
    pattern    BBBBCBBBCBBBACABBBCBBBCBBBB
}
```

| Port | Connection |
|---|---|
| `iin` | Reference current input, drain of the reference cascode and gate of every mirror device |
| `iout` | Output of the B units, drain of their cascodes |
| `iout2` | Output of the C units, only when the pattern has C |
| `iout3` | Output of the D units, only when the pattern has D |
| `vcas` | Gate of every cascode device |
| `body` | Sources of the mirror devices, dummies, and the guard ring (vss for NMOS, vdd for PMOS) |

The schematic of each primitive is hand-drawn in xschem under cells/. The mirror has one
schematic per device and count of outputs (`cascode_mirror_n`, `cascode_mirror2_n`,
`cascode_mirror3_n` and the same with `_p`), with the parameters `W`, `L`, `NF` of the
mirror devices, `WC`, `LC`, `NFC` of the cascodes, and the unit counts `MA`, `MB`, `MC`
and `MD`. For each case the build writes a one-instance wrapper and exports it
hierarchically with the top level as a subcircuit. The flat export is not used, because
it drops the `.subckt` line. A netlist without its `.subckt CELL` line is refused.

## Matched pair

The generator `pair` draws two matched devices, `A` and `B`, in rows of units with a
dummy unit at each row end. One row interdigitates them (`ABBA`, `ABBAABBA`), and
several rows place them in common centroid (`AB/BA`, `ABBA/BAAB`). The counts may differ
as long as both letters share one centroid, so the pattern of the pump's up device and
replica is one group of 16 and 4 units (`AABAAAABAA/AAAABBAAAA`). A pattern whose
centroids do not coincide (`ABAB`, `AAB`) is refused.

```tcl
pair {
    name     pair_p_fold
    device   sg13_hv_pmos
    w        32
    l        1
    fingers  2
    pattern  ABBA
    sources  split
}
```

| Port | Connection |
|---|---|
| `da`, `db` | Drains of the A and B units |
| `ga`, `gb` | Gates of the A and B units |
| `s` | Sources of both, with `sources common` |
| `sa`, `sb` | Sources of the A and of the B units, with `sources split` |
| `body` | Bulk, dummies and the guard ring |

Each unit is drawn on its own diffusion, so the diffusion is broken between every two
neighbours, unlike ones included, with either kind of source. Under each row run the
tracks of `body`, the sources and both drains, and above it the tracks of both gates, so
the two gates never share a track. The schematics are `pair_n_common`, `pair_n_split`,
`pair_p_common` and `pair_p_split` under cells/, with the parameters `W`, `L`, `NF`, `MA`
and `MB`.

## Capacitor array

The generator `cmim_array` draws a binary-weighted bank of cap_cmim units in common
centroid. Letters `A` to `E` are bits 0 to 4 and must have exactly 1, 2, 4, 8 and 16
units, and `U` marks an unused unit, drawn as a dummy. Bits start at A and leave no gap,
so a 3-bit bank uses A, B and C. The centroid of every bit must lie on the centre of the
array, unused units included, so a bit of one unit needs an odd number of rows and
columns. Every row ends in `dummies` dummy units, and a dummy has both plates on
`body`.

```tcl
cmim_array {
    name    cap_bank5
    device  cap_cmim
    w       3.0
    l       3.0
    pattern UEEEEEU/DEDEDED/CBCACBC/DEDEDED/UEEEEEU
}
```

| Port | Connection |
|---|---|
| `top` | Common top plate of every unit, on TopMetal1 |
| `b0` to `b4` | Bottom plate of the units of each bit present, on Metal2 |
| `body` | Dummies and the ptap guard ring (vss) |

Each unit is the kit's cap_cmim from its Magic generator: the MIM over its own Metal5
bottom plate, 0.6 um larger on every side, with the top plate reached through the MIM
contact on TopMetal1. The units sit on one pitch, with 0.6 um between bottom plates. A
Metal5 tab drops from every bottom plate through Via4 and a Metal4 stub to a Metal3
track in the channel below its row. Every unit has a track of its own, which runs left
to the Metal2 strap of its bit, with a `body` track between every two tracks and a
`body` strap between every two straps. Each top plate rises on TopMetal1 to a track
above its row, and a TopMetal1 strap on the right joins the rows. A dummy's top plate
goes down instead, through TopVia1 onto its own tab, because TopMetal1 must keep 1.64 um
from the top-plate comb.

The layout follows the capacitive DAC of Monolithic Wireless Transceiver Design,
section 2.2 (Fig. 2.5 (c)), as far as the text describes it: unit capacitors in one
array, one common top plate, and one bottom-plate net per bit. The text copy has only
the figure's caption, and the section's remarks on routing: routing and switch
parasitics come to about 20 to 25 % of the DAC's largest capacitance, and grow with the
bits, and wiring both supplies to every element is awkward. The bank departs from the
thesis in two ways. The switches and the pull-up or pull-down of Fig. 2.5 (a) and (b)
are not in the cell, so every bottom plate is wired out to a port, and that wiring is
part of the node that an open switch leaves floating. The bits are placed and wired so
that this wiring grows with each bit's weight.

- A track of its own for every unit makes each bit's track length the sum over its units
  of their distance to the strap. A bit's centroid is on the centre column, so that sum
  is the bit's unit count times the distance of the centre.
- Bits A, B and C fill the middle row (`CBCACBC`), D and E the others, so the straps of D
  and E span the rows in equal measure per unit and those of A, B and C span none.
- The `body` tracks between the bit tracks keep one floating bit net from coupling into
  another, which made the weights depend on each other.

At 3 um the unit is 13.98 fF by the kit's coefficients, where the extracted wiring of one
unit is about 5 fF. The recorded attempts below show the cost of each choice, on the
extracted `cap_bank5` at tt_3v3_27 with `signoff sim` (attempt 4 also at the other
corners by the sign-off run).

| Attempt | Bottom-plate wiring | DNL (LSB) | Least step (LSB) | Code 0 (fF) |
|---|---|---|---|---|
| 1 | One track per bit and row, 0.6 um pitch, no shields, pattern `UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU` | 1.68 | 0.10 | 70.9 |
| 2 | As 1, with a `body` track between bit tracks | 1.96 | 0.57 | 164.8 |
| 3 | As 2, 0.9 um pitch | 1.27 | 0.69 | 125.1 |
| 4 | A track of its own for every unit, 0.9 um pitch | 0.66 | 0.62 | 164.7 |
| 5 | As 4, with A, B and C in the middle row (the case above) | 0.39 | 0.61 | 158.6 |

With the tracks at 0.6 um pitch, attempt 5 gave 0.41 LSB and a bank of 53.8 by 90.4 um,
but code 0 rose to 209 fF and the LSB fell from 10.4 to 8.7 fF, so the 0.9 um pitch was
kept.

The schematics are `cmim_array1` to `cmim_array5` under cells/, one per bit count, with
the parameters `W`, `L` and the counts `MA` to `ME`. Each bit is one cap_cmim with its
top plate first, as LVS wants. The dummies are shorted devices, which LVS drops, so the
schematic has none and its `body` pin reaches no device.

## Resistor array

The generator `rppd_array` draws rppd segments `A` and `B` of width `w` and length `l`
side by side in rows, with a dummy segment at each row end whose two ends are on `body`.
The key `join` sets, for each letter, whether its segments are joined in series, as one
string from `a1` to `a2`, or in parallel. A and B must share the centre of the array,
and B may be left out. A single segment of A serves as the pump's zero resistor XRZ
(W 0.5 um, L 14.5 um, about 7.5 kohm at the typical sheet resistance of 260 ohm).

```tcl
rppd_array {
    name    res_series
    device  rppd
    w       1.0
    l       4.0
    pattern ABBAABBA
    join    {A series B series}
}
```

| Port | Connection |
|---|---|
| `a1`, `a2` | Ends of the A segments, of the string or of every parallel segment |
| `b1`, `b2` | The same for B, only when the pattern has B |
| `body` | Dummies, the bulk of every segment, and the ptap guard ring (vss) |

The kit's generator draws each segment with `bar 0`, because its contact bar fails
CntB.h1, and without a guard ring of its own. Metal2 stubs drop from both ends of every
segment to Metal3 tracks above and below the row. Inner nets of a string whose spans do
not overlap share a level, and every port and every net that reaches more than one row
has a Metal2 strap left of the segments. Magic writes no EXTBlock (111/0) over rppd,
and without it neither the kit's DRC deck nor Magic's GDS reader sees a resistor, so
the build runs klayout/extblock.py on every GDS after Magic writes it. The script
covers the poly of each segment that lies under salicide block and pSD by 0.18 um
(Rppd.d) and merges blocks less than 0.31 um apart (EXTB.b). Magic also leaves rppd
bodies out of its extraction once `gds write` has run in the same session, so the build
extracts before it writes the GDS.

The schematics are `rppd_array_s` and `rppd_array_p` for A alone and `rppd_array_ss`,
`_sp`, `_ps` and `_pp` for both letters, with the parameters `W`, `L`, `MA` and `MB`.
Each letter is one rppd: a string of MA segments is drawn as one device of length
`L*MA`, and MA parallel segments as one device with `m=MA`. Signoff's LVS merges the
drawn segments the same way before it compares their sizes. A simulation of the
schematic gives a string the two contact heads of one long segment rather than those of
every segment, which for the four 1 by 4 um segments of `res_series` is a few percent
low.

## Guard ring

The generator `guard_ring` draws a closed ring of ptap or ntap around a clear opening,
for a block to ring a whole well region. Its only port is `body`, labelled on the ring's
Metal1 in the middle of the lower side. The mirror draws its own ring with the same
code.

```tcl
guard_ring {
    name      ring_ptap
    ring      ptap
    inner_w   12
    inner_h   8
    tap_pitch 2.0
}
```

| Key | Meaning | Default |
|---|---|---|
| `name` | Cell name | required |
| `ring` | `ptap` or `ntap` | required |
| `inner_w`, `inner_h` | Clear opening inside the ring's tap, in um, at least 0.6 um, on the 5 nm grid | required |
| `tap_pitch` | Largest distance in um between contacts, 0.34 to 12 | densest legal |

The ring is 0.36 um of thick-oxide tap diffusion (`hvpsd` or `hvnsd`) under 0.28 um of
Metal1, joined by one row of 0.16 um contacts. Without `tap_pitch` each side carries one
contact strip, which Magic cuts at the densest legal pitch. With `tap_pitch` the contacts
are spread evenly from corner to corner; where even spacing would put two cuts closer
than 0.34 um, that side falls back to the strip, whose cuts also lie within any legal
`tap_pitch`. An ntap ring sits in an n-well that covers the opening and reaches 0.62 um
beyond the ring. The smallest opening, 0.6 um, passed the kit's DRC deck for both kinds
in a probe at 0.6 by 0.6 um, where the enclosed areas of Activ and pSD are least. A
square ptap opening of 0.5 um fails the enclosed-area rule of pSD (pSD.l), and one of
0.3 um fails that of Activ (Act.e).

The schematics cells/guard_ring_p.sch and cells/guard_ring_n.sch tie `body` through the
kit's `ptap1` or `ntap1`, which LVS reads as a wire. The dict is refused for an unknown
key (a mirror key such as `device` included), `ring none` or another kind, an opening
below 0.6 um or off the grid, a missing key, and a `tap_pitch` outside 0.34 to 12 um.

## Device rows

Devices that match nothing, such as those of the PFD, are drawn one by one and placed in
two device rows with a routed channel between them. You give a SPICE subcircuit of
`sg13_hv_pmos` and `sg13_hv_nmos` devices and a row table, and tcl/build_rows.tcl draws
every device at its netlist size with the kit's generator, so a wiring mistake in the
table shows up in LVS against the same netlist. The PFD is built this way from
cells/pfd.spice and cells/pfd_layout.tcl.

```tcl
name pfd
netlist cells/pfd.spice
rails {top vdd bottom vss}
ports {ref left fb left up right upb right dn right dnb right}
pairs {{up upb} {dn dnb}}
top {XM_up_pclk XM_up_prst XM_up_parm ...}
bottom {XM_up_nclk XM_up_nrst {XM_up_narm flip} ...}
```

| Key | Meaning |
|---|---|
| `name` | Cell name, equal to the subcircuit's name |
| `netlist` | SPICE file holding the subcircuit, from the project's root |
| `rails` | Net of the ntap rail above the PMOS row and of the ptap rail below the NMOS row |
| `ports` | The side, `left` or `right`, by which each port other than the rails leaves the cell |
| `pairs` | Nets that run on neighbouring tracks and leave by the same side (optional) |
| `top`, `bottom` | The PMOS and NMOS rows as lists of columns, left to right |

A column entry is a device name, a device name and `flip`, `-` for an empty column, or
`|`, which splits the channel into bands and must stand at the same place in both rows.
The devices of one column share a centre line, so an inverter's two gates meet on one
Metal2 drop. A device with `m=2` is listed twice, and `ng` gives the fingers of one
generated device. `flip` swaps the source and drain sides of a device.

The wiring follows fixed layers:
- Metal1 inside a row, from every source or drain on the rail net to its rail.
- A Metal2 drop from every other contact column and from the gate into the channel,
  landed on the gate pad at the channel side.
- One Metal3 track in the channel for each net, with a Via2 where each drop meets it.
  Ports run on their track to their side of the cell.
- Metal4 straps over both rails, joined to them by via stacks about 4 um apart. The rail
  ports are labelled on their straps, the others on Metal3 at the cell edge. A rail net
  that a drop reaches (a gate tied to the other rail) gets a track with a Metal4
  connector to its strap.

Tracks are 0.2 um wide at a 0.41 um pitch and drops 0.2 um wide at least 0.42 um apart.
A net's track runs through every band from its first pin to its last, and a port's to
its side of the cell. Within a band each net has a level of its own, and nets whose
bands do not meet may take the same level, so that the channel is only as deep as its
busiest band. Bands matter because the channel's depth sets the length of every drop:
the PFD in one band needed 31 levels and carried 192 fF of wiring at commit b23e549,
against 11 levels and 107 fF in five bands at commit 88ec710, whose PFD has one device
more (pex figures of `signoff run signoff/cp_pfd.toml`). Where a drop from the top row
and one from the bottom row of different nets lie closer than 0.42 um in x, the top row's net is given a track at least
two levels above the other's, so that their ends keep the Metal2 space. Levels are
filled from the top, each with the free nets in order of their leftmost pin. A pair
always takes neighbouring levels, with one empty level between them only where their
own drops meet.

The PMOS row sits in one n-well that reaches 0.62 um beyond its devices and its tap,
and the NMOS row is lowered where a shallow channel would bring it within 0.62 um of
that well (NW.d1). One thick-oxide area (Magic's `MASKHINTS_THKOX` property) covers both
rows, their rails and the channel, because the oxide that Magic grows around devices of
unequal width leaves notches narrower than TGO.f, and the two rows' own areas can lie
closer than TGO.e.

The table and netlist are refused, with one line naming the fault, for a device or port
that the netlist lacks, a device placed fewer or more times than its `m`, a PMOS in the
bottom row or an NMOS in the top row, a body that is not its row's rail, a net that
reaches one pin and no port, a port that reaches no device or has no side, rows of
unequal length, fingers under 0.3 um or off the 10 nm grid, a length under the kit's
least or off the 5 nm grid, and a netlist line that is not a MOS device of those two
models with `w`, `l`, `ng` and `m`. A loop of drops that no track order can serve is
refused too, and it names the nets, so that you move a device or flip it.

The placement and channel routing (`lubra::rows::plan`, `lubra::channel::order` and
`lubra::channel::shapes`) are plain Tcl that returns shapes in Magic's internal units of
5 nm, and tcl/build_rows.tcl paints them in Magic. tests/rows.test runs the planner
without Magic on stand-in device shapes, and joins the drawn Metal2, Via2 and Metal3 to
show that each net's drops and track form one piece and no piece holds two nets.
`make` builds the cells named in the Makefile's `ROW_CELLS`. Two of them in
tests/cases/rows are signed off with the primitives: `rows_fingers` holds devices with
two and three fingers, two copies, a 2 um gate and gates tied to the rails, and
`rows_shallow` has a channel of one level, where the n-well and the NMOS row come
closest.

## Layout checker

Extraction sees neither a missing guard ring nor a moved unit, and it joins shapes that
carry equal labels whether or not any drawn shape joins them. `make check-layout`
therefore holds five rules on every case of tests/cases (four on the arrays, which hold
no MOS device). It reads the case dict, Magic's
extraction build/rc/CELL.ext (device positions, sizes and terminal nets, port boxes) and
the flattened build/mag/CELL.mag (shapes, wells and labels), and prints one line per
rule and a verdict per cell:

```
check-layout mirror_n_abba: centroid: PASS largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate iin), within 0.005 um
check-layout mirror_n_abba: dummies: PASS 2 rows, each ends in 1 dummy unit(s) of 4 device(s) tied to body, at the row's pitch and unit size
check-layout mirror_n_abba: ring: PASS 1 closed ptap ring(s) tied to body, enclosing 48 devices
check-layout mirror_n_abba: reach: PASS sg13_hv_nmos within 3.400 um of a ptap tap tied to body (LU.b, 20 um)
check-layout mirror_n_abba: nets: PASS 4 label name(s), each on one group of joined shapes
check-layout mirror_n_abba: PASS in 0.54 s
```

| Rule | What it reads | Fails when |
|---|---|---|
| Centroid | Each device's gate shape in the .mag (for cap_cmim the MIM, for rppd the resistor body), found at the point that the .ext gives, and its letter from its terminal nets | The area-weighted centroids of two matched letters differ by more than one grid (0.005 um) in x or y, among devices that share a gate net (the mirror's devices and its cascodes are held apart), or among all devices of a pair, whose letters have gates of their own. In a capacitor or resistor array, the centroid of any letter lies more than one grid from the centre of the array, the middle of the span of every unit's centre, dummies included |
| Dummies | Devices grouped into rows by the height of their gates, split into units of `fingers` devices (`cascode_fingers` in a row on the mirror's `vcas`) from left to right, the tap shapes between units, and the dict's `dummies` | The first or last `dummies` units of a row hold a device with a gate, source or drain off `body`, or an end unit is not where the pitch of its unit size puts it, or differs in gate geometry from most of the row's inner units, or a tap column parts it from every inner unit |
| Ring | Tap and n-well shapes in the .mag, joined where they touch; the nets that the taps reach through contacts, vias and metal, named by the labels and ports | The dict asks for a ring and no closed loop of tap of that kind exists, a closed ring has no drawn path to the `body` port or reaches another label, an ntap ring does not lie wholly inside n-well or a ptap ring overlaps n-well, or a device is not inside a sound ring of its own kind (ptap for NMOS and passives, ntap for PMOS), or a piece of tap of the ring's kind inside it, such as an inner strip, has no drawn path to `body` of its own or through the ring. A PMOS device must also sit in a well that the ntap ring around it lies in, and an NMOS device outside every n-well. A `ring none` dict passes |
| Reach | Active regions of MOS devices (diffusion, contacts and gates joined where they touch) and the tap shapes that reach the `body` port | The nearest point of an NMOS region (LU.b), or the farthest point of a PMOS region (LU.a), lies more than 20 um from every body-tied tap of its kind. Run only for the mirror and the pair; a `ring none` dict passes |
| Nets | Every label, and the groups of shapes joined by drawn material | One label name lies on two or more groups that no drawn shape joins |

A ring is tied to `body` only when drawn shapes join it to the shape that carries the
port `body`. A plain `body` label on the ring does not tie it, because Magic's extraction
merges nodes of equal name and the .ext would show the ring on `body` with no wire to it.

An end dummy must give the end unit the same neighbour that the units inside the row
have. The pitch is the lower median of the spacings between inner units over every row
of the same unit size, or of all their spacings, dummies included, where no row of that
size has two inner units. A gap that holds a tap spanning both units' height is an inner
strip and no spacing. The end units are anchored on the lower median of the offsets of
the inner units from that pitch, counted only up to the first strip from that end, so a
moved inner unit is left to the centroid rule. Each end unit must sit within one grid of
its place on that pitch, with every gate of the same width, height and offset in the unit
as the gate geometry that most inner units of the row share, within one grid. An inner
unit raised or moved is thus reported by the centroid rule alone, and the dummy beside
it passes.

A device's letter comes from the port on its source or drain and passes to the devices
that share an inner net with it. For the mirror `iin` marks A, `iout` B, `iout2` C and
`iout3` D. For the capacitor array `b0` to `b4` mark A to E, and for the resistor array
`a1` and `a2` mark A and `b1` and `b2` B, so the inner nets of a string pass its letter
along. In a capacitor array the count of dummies must equal the row ends and the `U`
units of the pattern. For the pair `da` and `sa` mark A, `db` and `sb` B, so a unit of a split
pair wired between `da` and `sb` reaches two letters and is the centroid rule's error. A device with
its gate on `body`, or with its source and drain on `body`, conducts into no letter and
counts as a dummy for the centroid, so a miswired end dummy is reported by the dummies
rule. Any input that cannot be read is an error and fails the cell, never a pass: a
missing or garbled dict, .ext or .mag, a line that the reader does not know, a subcell, a
kit or layer type that the checker does not know, a device with no gate shape at its
point, a port not labelled where the extraction found it, and a label on no shape of its
layer. The centroid rule fails with an error of its own for a device that belongs to no
letter, a letter of the pattern missing from the layout or one that the pattern lacks,
and a count of devices unlike the pattern times the unit's fingers, while the other
rules still report. A new generator declares the ports that mark its letters, its
matched letters, how its devices form tiers, the key that sets the fingers of the units
on a gate net where it is not `fingers`, and whether its rows end in dummies, in
`::lubra::generators` (tcl/validate.tcl). `::lubra::Ports` gives the ports of one case,
which the extraction must match.

Its unit tests of the arrays, in tests/check_array.test, draw small banks and resistor
strings in Tcl. They move bit 0 by one grid and just past it in x and in y, give two
letters unequal offsets in both orders, wire an unused unit as a bit and a bit as a
dummy, end a row with a bit or with a dummy whose top plate is on `top`, cut or leave
out the ring, and give a resistor line without its body node.

On the 23 cases of tests/cases, `make check-layout` took 9.9 to 10.5 CPU seconds in
three runs on the build machine at commit 50e8a9d, and at most 1.96 s a cell
(`mirror_p_strip`, 192 devices, where the reach rule measures every PMOS region). Its unit tests in tests/check.test draw
small layouts in Tcl. They move one unit or one end dummy by one grid and just past it in
x and in y, in both directions, grow one dummy gate, cut one tap's length out of the
ring, tie the ring to another net or only by a plain label, take away or split the
n-well of an ntap ring, wire an end dummy's gate or drain to a signal, and end a row with
a unit that is not a dummy. For the pair and the extended mirror they draw pairs of common and split
sources, a split pair with one unit wired across to the other source, a 16:4 group with
a unit of either letter moved just within and just past one grid, mirrors with a second
and a third output, and cascode rows whose fingers differ from the mirror rows', checked
against a case that gives the right count and one that gives the other. For inner strips
they draw a ptap strip joined to the ring, one left loose, one tied by Metal1 alone, one
tied to a signal port and one shorted to one, a loose ntap strip in a PMOS well, a tap
column between inner units with and without the column, one that parts a dummy from the
units, and an inner unit raised by three grids beside an end dummy. The reach rule is
tested on single gates and taps, with an NMOS gate and a PMOS gate at 20 um and one unit
past it to the left, right, below, above and on the diagonal of a tap, a PMOS gate whose
farthest point lies midway between two taps and off its own corners and centre, the
farthest gate first and last, a tap tied to no port and a tap of the other kind.

## Mirror characterisation

The testbench benches/mirror.sp biases every mirror case but the two at the kit minimum
for 100 uA at each output (25 uA into `iin` of the 1:4 mirror). `mirror_n_sink`, the
pattern of the pump's sink group, runs with the pump's currents, with 10 uA into `iin`,
so its outputs carry 100 uA and 25 uA. `vcas` is held 0.25 V above `iin` for NMOS and 0.25 V below it
for PMOS, and every output not being swept sits at 1.65 V. The bench prints a ratio
error for each output and a drift for each NMOS output. The sign-off runs it at the five
corners of the specification on the RC-extracted netlists.

| Figure | Meaning | Limit |
|---|---|---|
| `ratio_error_pct` | abs(Iout / (N Iin) - 1) at 1.65 V on the output | 2 %, the charge pump's mismatch limit |
| `sink_drift_pct` | largest change of an NMOS mirror's output current from its value at 1.65 V, output from 0.4 to 2.9 V | 5 %, the charge pump's down-flatness limit |

## Capacitor bank characterisation

The testbench benches/cap_bank.sp steps the 5-bit bank `cap_bank5` through every code
from 0 to 31 in one AC analysis at 100 MHz, with one copy of the bank per code and the
top plate at vdd, the DC level of a tank fed through its centre tap. A selected bit's
bottom plate is grounded. An unselected bit is left as an ideal open switch would leave
it, with only 1 Gohm to ground so that the node has a DC level. The cell holds no switch,
and the off capacitance of a real switch depends on the switch of the second phase,
which will be sized for each bit, so the bench measures the bank itself in its least
forgiving state: an open bit's units sit in series with the parasitics of their own
bottom-plate wiring. The post script benches/cap_bank_post.tcl reduces the 32
capacitances with `lubra::measure::dnl`.

| Figure | Meaning | Limit |
|---|---|---|
| `dnl_lsb` | Largest abs(step / LSB - 1) over the 31 steps, the LSB being the average step from code 0 to code 31 | 0.5 LSB (stretch row `cap_dnl`) |
| `min_step_lsb` | Least step over the LSB, negative for a bank that is not monotonic | at least 0.5 LSB (stretch row `cap_monotonic`) |
| `unit_ff` | Capacitance from `top` to `b0` alone with every bottom plate grounded, from the current that `b0` returns | 12.58 to 15.38 fF at tt_3v3_27 (own row `cap_unit`) |
| `lsb_ff`, `c0_ff`, `c31_ff` | The LSB and the capacitance at codes 0 and 31 | printed only |

The row `cap_unit` holds the bank's unit to a hand calculation within 10 %. The kit's
model cmim_core has an area coefficient of 1.5 fF/um2 and a perimeter coefficient of
0.04 fF/um at the typical corner, so a 3 by 3 um unit is 1.5 x 9 + 2 x 0.04 x 6 = 13.98
fF. The extracted unit adds its own wiring from top to `b0`. The LSB of the bank is less
than the unit, because an open bit still adds its units in series with its wiring.

The figures of the sign-off run `signoff run signoff/primitives.toml` at commit
4130d2e, on the RC-extracted `cap_bank5`:

| Corner | DNL (LSB) | Least step (LSB) | LSB (fF) | Unit (fF) | Code 0 (fF) | Code 31 (fF) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.391 | 0.609 | 10.38 | 14.47 | 158.6 | 480.3 |
| ss_3v0_125 | 0.367 | 0.633 | 11.63 | 15.83 | 161.7 | 522.3 |
| ff_3v6_m40 | 0.417 | 0.583 | 9.14 | 13.12 | 155.0 | 438.3 |
| sf_3v0_m40 | 0.391 | 0.609 | 10.37 | 14.47 | 158.6 | 480.2 |
| fs_3v6_125 | 0.391 | 0.609 | 10.38 | 14.48 | 158.6 | 480.4 |

Code 0 is 33 % of code 31, above the thesis's 20 to 25 %, because the bank's top-plate
comb and every open bit's wiring count in it. One run of the deck took 0.7 CPU seconds.

## Known limitations

The mirror and pair cases in tests/cases run from the kit minimum (`mirror_n_min`,
`mirror_p_min`, `pair_n_min`) to groups patterned after the charge pump's, and all are
DRC and LVS clean. The case in tests/cases/misses (`odd_n`) is drawn cleanly but has
`ring none`, so it has no substrate tie of its own. Built in a scratch copy of the
project and run through `signoff run signoff/primitives.toml --only drc,lvs`, it fails
the latch-up rule (LU.b) and LVS on its own. Such a cell is meant to sit inside a ring
of the block above it. A PMOS mirror with `ring none` keeps its n-well, and fails LU.a
and LVS (untied well) in the same way.

The planted fault `guard_ring_removed` draws `mirror_n_1to4` without its ring. That
layout also fails DRC on its own (LU.b, 14 markers) and LVS (the substrate is untied),
both seen in a scratch copy with the patch applied. The checker's ring rule fails it
without either, and the fault entry holds the checker to that.

The groups are far less dense than the block's area budget assumes (a layout factor
near 3, the cell's area over the summed gate area of its devices, dummies excluded).
Every row carries its own tracks for `body`, the inner nets and each output, and every
net a strap left of the units, so small units pay most. The table gives the areas that
`signoff run signoff/primitives.toml` reported in the CI run of a clean clone of commit
b0ad040 (the GDS bounding box, which for NMOS cells includes the thick-oxide layer 0.27 um
beyond the ring), and the same cells built with `ring none` in a scratch folder.

| Case | Area (um2) | Gate area (um2) | Factor | Factor with `ring none` |
|---|---|---|---|---|
| `mirror_n_sink` | 2728.3 | 405 | 6.74 | 6.53 |
| `pair_p_up` | 847.9 | 80 | 10.60 | 10.60 (9.64 without the kept n-well) |
| `pair_n_input` | 1699.9 | 400 | 4.25 | 4.13 |
| `pair_p_fold` | 716.5 | 128 | 5.60 | |
| `pair_n_inter` | 533.4 | 80 | 6.67 | |
| `mirror_n_abba` | 1423.0 | 320 | 4.45 | |
| `mirror_p_three` | 1306.7 | 48 | 27.2 | |
| `mirror_n_sink3` | 3275.5 | 405 | 8.09 | |
| `mirror_p_strip` | 3471.4 | 512 | 6.78 | |
| `pair_p_tall` | 2197.4 | 672 | 3.27 | |

The last three rows, the cases with inner tap strips, come from the CI run of a clean
clone of commit a1f1499; the layouts of the other cases came out the same as before it,
timestamps aside, so their areas stand.
The pattern of the pump's sink group as one row of 27 units (`mirror_n_sink`) is 112.7 um
long and 2728.3 um2.
As three rows of nine with one ptap strip between its tiers (`mirror_n_sink3`) it is
46.3 by 69.4 um and 3275.5 um2, 20 % more, because each of its six rows of units carries
its own tracks and the strip adds 0.9 um. Without the strip its middle units would lie
20.51 um from the ring, beyond LU.b. The three-row form suits a block whose floorplan
has no room for a 113 um row; it is not the denser one.

The three cases cost CI about 12 to 24 CPU seconds of DRC, LVS and extraction: two
scratch runs of `signoff run --only drc,lvs,pex` on them with `mirror_n_abba` took 42.5
and 54.1 CPU seconds, against 30.5 and 29.7 s for `mirror_n_abba` alone, all on the
working tree of commit a1f1499. The fault `strip_tie_removed` costs one `make cells` and
one `make check-layout` in a copy, 27.7 and 14.9 CPU seconds when timed alone on the same
tree.

The dummies rule needs a row with two inner units of the same size to learn the pitch.
In a cell whose rows each hold one inner unit (pattern `A/B/B/A`), end dummies moved out
by the same amount at every row end pass. The unit test check-3.34 holds this case and is
skipped as a listed miss.

The arrays are far from dense. The unit's own track and the shields between tracks
set the height of each row, so the 5-bit bank is 23 times its MIM area. The areas are
those of the sign-off run at commit 4130d2e, and that of `res_xrz` of `signoff run
signoff/primitives.toml --only drc,lvs` after XRZ was shortened to 14.5 um (commit
7329f57); the factor is the cell's area over the
summed MIM area or resistor body area (width times length) of its units, dummies
excluded.

| Case | Dict | Area (um2) | MIM or body area (um2) | Factor |
|---|---|---|---|---|
| `cap_bank5` | 3 x 3 um units, 5 bits, 31 units in 5 rows of 7 | 6411.9 | 279 | 23.0 |
| `cap_bank3` | 2 x 2 um units, 3 bits, 7 units in 3 rows of 3 | 1276.2 | 28 | 45.6 |
| `res_xrz` | one segment, W 0.5 um, L 14.5 um | 147.3 | 7.25 | 20.3 |
| `res_series` | 1 x 4 um segments, four in each string, `ABBAABBA` | 300.6 | 32 | 9.4 |
| `res_parallel` | 0.5 x 2 um segments, four in parallel each, `ABBA/BAAB` | 203.5 | 8 | 25.4 |

The guard ring cells `ring_ptap` and `ring_ntap` are DRC clean, but `signoff` fails their
LVS with "the schematic holds no device": a ring holds no device, and the LVS reads the
kit's `ptap1` and `ntap1` as wires. Both stay in signoff/pending with a reason that
starts with `tool:`, and the checker's ring rule with its port check stands in.

## Charge pump and PFD

The block `cp_pfd` (ports `vdd vss ref fb iref out`) is a 100 uA charge pump with a
phase-frequency detector. Its top schematic cells/cp_pfd.sch places the PFD and the
pump, whose sources are the SPICE subcircuits cells/pfd.spice and cells/pump.spice.
`make` draws cells/pfd.sch and cells/pump.sch from them with tcl/make_schematic.tcl, so
edit the SPICE files rather than the generated schematics. The design study, with its
figures per corner, is in doc/cp_pfd_study.md.

The block is laid out in three steps, each signed off before the next: the PFD alone,
the pump, and then `cp_pfd` whole. The PFD is done. With its extracted netlist in the
block, the dead-zone rows fail at ss_3v0_125 (study, section The block with the
extracted PFD). `make` draws it as cell `pfd` in device rows from cells/pfd.spice and
cells/pfd_layout.tcl (section Device rows), 42.88 by 15.00 um, and copies its LEF and
symbol into views/. The pump and the whole block are still schematics, so the block's
rows run on the schematic netlist.

| Port of `pfd` | Direction | Side | Layer |
|---|---|---|---|
| `vdd`, `vss` | supply | full width | Metal4 |
| `ref` | input | left | Metal3 |
| `fb` | input | right | Metal3 |
| `up`, `upb` | output | left, on neighbouring tracks | Metal3 |
| `dn`, `dnb` | output | right, on neighbouring tracks | Metal3 |

| Testbench | What it does |
|---|---|
| benches/static.sp | Holds UP (then DN) with one clock edge, keeps `out` at 0 V for 1 us while the replica loop settles and then ramps it to 2.9 V in 29 us, and prints the mismatch, drift and start-up figures and the UP and DN levels. It integrates with the Gear method, because the trapezoidal rule rang on i(Vout) after the edge. The run fails unless the held flag sits at its rail |
| benches/transfer.sp | Steps the phase error from -2 to +2 ns at 50 MHz in one transient with `out` held at 1.65 V, and prints INL, the dead-zone ratios, supply current and the charge at 0 and +2 ns. INL and the dead-zone ratios are specified and met with `out` at 1.65 V. At 0.4 V and 2.9 V they fail: the offset charge grows until a 50 ps lagging error gives charge of the wrong sign, INL exceeds 3 %, and the charge per ns of up and of down error falls below Icp by different amounts, because the dump node is not held while only one current is steered to `out`. The static up and down currents stay matched over the whole range |
| benches/charge.sp | Clears both PFDs with a common edge, then compares the charge integrated from the output source with the voltage step on 100 pF, at +2 ns |
| benches/replica_loop.tcl | Breaks the replica loop at the gates of XAN1 and XAP1 in a copy of the netlist and injects a series voltage and a shunt current there, in two AC runs from 1 kHz to 10 GHz at 20 points per decade, with `out` held at 0.4, 1.65 and 2.9 V. It prints the least phase margin (`pm_deg`) and its unity-gain frequency (`ugf_mhz`), and the margin, crossing and low-frequency loop gain at each level (`pm_1v65_deg`, `ugf_1v65_mhz`, `gain_1v65_db`). The run fails if either gate is not on `rep` exactly once in the pump, or if a loop gain has no unity crossing in the sweep |
| benches/pfd.sp | Drives ref and fb together at 50 MHz into the PFD alone, with the gates of the pump's steering switches as its load, and prints the reset pulse width (`reset_ps`, mean of the second and third cycles), the largest skew of up against upb and of dn against dnb at mid-supply (`skew_up_ps`, `skew_dn_ps`) and the delay from ref to upb (`delay_ps`). The run fails unless every output reaches 10 and 90 % of vdd in each cycle |

The post scripts (benches/*_post.tcl) reduce the waveforms with tcl/measure.tcl. The
transfer bench runs at `reltol=1e-4`, because a 5 fC charge is not resolved at the
default tolerance (see the study, section Accuracy of the transfer bench). The deck
benches/static_check.sp repeats the UP run of the static bench at ff, 3.0 V, -40 C on
the schematic with a 0.5 ns step and ngspice's own minimum search, as a second
simulation of the start-up floor. Run `make build/netlist/cp_pfd.spice` and then, from
the project root with `PDK_ROOT` set, `ngspice -b benches/static_check.sp`, and compare
the printed `iup_floor_ua` with that of `signoff sim signoff/cp_pfd_pvt.toml static
--schematic --corner ff_3v0_m40 --samples 0`.

The replica loop bench is a signoff `command` bench, because it rewrites the netlist
before it simulates. It is named `replica_loop` and not `loop`, because the locked rows
`lock_time` and `ripple` read `loop.*` from the PLL bench that is still to come. The
loop gain is Middlebrook's double-injection result T = (Tv Ti - 1) / (Tv + Ti + 2), with
Tv = -v(rep) / v(rep_in) from the voltage run and Ti = (1 - i) / i from the current run,
where i is the current that flows into the amplifier side. The phase margin is 180 degrees
plus the unwrapped phase at each falling unity crossing, interpolated in log frequency,
and the least over the crossings and the three levels is printed. tests/measure.test
runs a two-pole gm-C loop (tests/cases/measure/loop_gmc.sp) through the same
procedures and compares it with its return ratio worked out by hand. The
stretch row `replica_pm` asks for 45 degrees, and a `[[goal]]` in signoff/cp_pfd.toml
holds the schematic figure to it.

The PFD bench runs on the extracted cell and limits its time step to 20 ps, because
the skews are a few tens of picoseconds. Its figures are held by three rows of the
project's own in signoff/cp_pfd.toml: the reset pulse from 300 to 1000 ps and each skew
at most 200 ps, with their reasons in the rows and in the study, section PFD layout.
The deck benches/pfd_check.sp repeats the tt_3v3_27 run with gear integration, 1 ps
steps and ngspice's own crossing search, as a second simulation of the bench's figures.
Run `signoff extract signoff/cp_pfd.toml pfd` and then, from the project root with
`PDK_ROOT` set, `ngspice -b benches/pfd_check.sp`, and compare the printed `reset_ps`
with that of `signoff sim signoff/cp_pfd.toml pfd --corner tt_3v3_27`.

## Sign-off

The project needs the `signoff` command on PATH. It is the project's sign-off: it runs
DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, the LEF check,
the committed-view check and the planted faults. The last line it prints decides, and
only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in
signoff/pending, which `make test` prints at the end.

| Configuration | Cells | Run by |
|---|---|---|
| `signoff/primitives.toml` | every case in tests/cases, and the row cells `rows_fingers` and `rows_shallow` | `make test`, so every CI run |
| `signoff/cp_pfd.toml` | `cp_pfd`, schematic only until the layout exists, and `pfd`, laid out, at the five corners of the specification | `make test`, so every CI run |
| `signoff/cp_pfd_pvt.toml` | `cp_pfd` at all 45 corners of the full-PVT limits | `make characterise`, never CI |

signoff/primitives.toml plants twelve faults, each in a copy of the project. A metal
spacing error must fail DRC, cascodes drawn at the size of the mirror devices must fail
LVS, and each of the others must make `make check-layout` print the failing line named
in its entry.

| Fault | What the patch draws | Caught by |
|---|---|---|
| `metal_spacing_cut` | A metal spacing error | DRC |
| `guard_ring_removed` | `mirror_n_1to4` without its ring | ring rule |
| `centroid_unit_moved` | One A unit of `mirror_n_centroid` 0.1 um to the right | centroid rule |
| `ring_label_tie` | `mirror_n_min` with its ring unstitched from the body straps and a plain `body` label on the ring | ring rule (and nets rule) |
| `ntap_well_removed` | `mirror_p_abba` with its ntap ring drawn without the n-well | ring rule |
| `dummy_gate_signal` | The right end dummy of `mirror_n_abba`'s mirror row with its gate on `iin` | dummies rule |
| `dummy_moved` | The right end dummy of `mirror_p_min`'s lower mirror row 2 um to the right, inside a ring widened to match | dummies rule |
| `pair_source_swapped` | The first A unit of the split pair `pair_p_fold` with its source on `sb` | centroid rule (an error: one device reaches the ports of A and B) |
| `cascode_size_ignored` | Every mirror's cascodes at the size of its mirror devices | LVS (`mirror_n_sink`, `mirror_p_three`) |
| `cap_unit_moved` | The bit 0 unit of `cap_bank3` 0.2 um to the right, with its tab and top-plate tooth | centroid rule (and dummies rule) |
| `res_dummy_on_port` | The first end dummy of `res_xrz` with its upper end on `a1` | dummies rule (and a centroid error) |
| `strip_tie_removed` | The ptap strip of `mirror_n_sink3` drawn 2 um short of the ring at both ends, tied to nothing | ring rule |

Each of the four checker faults after `centroid_unit_moved` was also run alone through
`signoff run signoff/primitives.toml --only drc,lvs` in a scratch copy of commit f0c2c87
with its patch applied. `ring_label_tie` and `dummy_gate_signal` fail LVS only,
`ntap_well_removed` fails DRC only (NW.e1, LU.a, LU.b, NBL.e), and `dummy_moved` and
`centroid_unit_moved` are clean in both, so only the checker sees them. Run the same
way at commit b0ad040, `pair_source_swapped` passes DRC and fails LVS on `pair_p_fold`.
`strip_tie_removed`, run the same way in a scratch copy of the change that became commit
a1f1499, is clean in both. In the same copy with the strip left out altogether, the kit's deck fails
LU.b at the two units of `mirror_n_sink3` that the checker's reach rule puts at 20.01
and 20.51 um, and the reach rule also fails `mirror_p_strip` without its strip (21.33 um,
LU.a, which the deck that signoff runs does not check).
The LVS of the two guard ring cells is open in signoff/pending (see Known limitations),
so this configuration ends in `SIGNOFF OPEN`.

Both charge pump configurations take the cell, the benches and the project's own
stretch rows from signoff/cp_pfd.common.toml. signoff/cp_pfd.toml adds the laid-out
`pfd` with its LEF, symbol, testbench and three rows, the planted fault, and two rows
that run `transfer` at 3.0 V and -40 C on the ff and fs processes, where the lag ratio
reached 1.30 before the dead-zone work. They are stretch rows until
the block has a layout, and two `[[goal]]` entries hold their schematic figures to 0.7
to 1.3, so a miss fails every CI run. The mismatch samples of the static testbench at
ss, 3.0 V, 125 C (`mismatch_mc_3v0`, `startup_mc_3v0`) and of the transfer testbench
(`q_zero_mc` and the two dead-zone rows ending in `_mc`) are in signoff/cp_pfd_pvt.toml
only, because they cost about 25 and 85 CPU minutes. signoff/cp_pfd.toml samples the
static testbench at tt, 3.3 V, 27 C in every CI run (`mismatch_mc`, `startup_mc`).

The limits files under signoff/ and spec/ are copies of the locked specification and
are never edited here.

## Tools

| Tool | Version on the build machine | Notes |
|---|---|---|
| Magic | 8.3.629 | layout, GDS, LEF and RC extraction, batch mode with the kit's magicrc |
| xschem | 3.4.7 | schematics, symbols and netlist export with the kit's xschemrc |
| ngspice | 45 | simulation with the kit's models |
| KLayout | 0.30.8 | DRC, run through `signoff`, and klayout/extblock.py through the Python of `$PYTHON_EXE` (or `python3`) with the klayout module |
| OpenVAF | OpenVAF-reloaded | the plan names OpenVAF 23.5, which is not served here, so the `openvaf` on PATH (OpenVAF-reloaded) is the nearest one; no model is compiled yet |
| tcllib | 2.0 (Debian package) | tcltest and the Tcl library |
| signoff | 1.6c | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk).
`.ci/run` installs the Debian packages it needs and stops with a clear message when a
tool or kit file is missing. xschem needs `$HOME/.xschem` to exist, which `.ci/run`
creates.
