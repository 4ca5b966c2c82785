# lubra-tiles

lubra-tiles is a Tcl library that draws matched layout primitives for the IHP SG13G2
thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos, and later cap_cmim and rppd), and from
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

`make characterise` runs the charge pump at all 45 corners of the full-PVT limits. It
is never part of `make test`.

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
| `device` | `sg13_hv_nmos` or `sg13_hv_pmos` | required |
| `w`, `l` | Width of one unit over all its fingers, and length, in um | required |
| `fingers` | Fingers of one unit | 1 |
| `pattern` | One letter a unit, rows separated by `/` (`ABBA`, `ABBA/BAAB`), with the letters of the generator | required |
| `dummies` | Dummy units at each row end, at least 1 | 1 |
| `ring` | `ptap`, `ntap` or `none` | `ptap` for NMOS, `ntap` for PMOS |
| `tap_pitch` | Largest distance in um between ring contacts, 0.34 to 12 | densest legal |
| `cascode_w`, `cascode_l`, `cascode_fingers` | Mirror only: width, length and fingers of each cascode unit | the mirror's `w`, `l` and `fingers` |
| `sources` | Pair only: `common` or `split` | `common` |

A dict is refused before anything is drawn, with one line that names the key and value,
and no file is written. The generator refuses an unknown key, an unknown device, a size
below the kit minimum (L 0.45 um for NMOS, 0.40 um for PMOS, 0.30 um of width per
finger) for the devices or the cascodes, a width per finger or a length that is not a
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

One refusal comes after the units are drawn in memory, because it needs their size, but
still before any file is written. The ring of a mirror must lie within 20 um of its
diffusion: of every point of it for PMOS (LU.a), of some point of each unit for NMOS
(LU.b). Two probes of PMOS mirrors with pattern `ABBA/BAAB`, L 1 um and 8 fingers agree
with the kit's DRC deck: at W 44 um the farthest diffusion lies 19.10 um from the ring
and DRC passes, at W 48 um it lies 20.10 um away, LU.a fails and the generator refuses
the dict.

## Cascoded current mirror

The generator `cascode_mirror` draws a wide-swing cascoded mirror. `A` units form the
reference side and `B` units the output side. Letters `C` and `D` add a second and a
third output. Each output's ratio is its count of units over the count of A, so `BBABB`
gives 1:4, and the pump's sink group `BBBBCBBBCBBBACABBBCBBBCBBBB` gives 1:10 at `iout`
and 1:2.5 at `iout2`. The mirror devices are placed in the pattern's rows, and the
cascodes in the same number of rows above them with the same pattern, each unit under
its own cascode. Every unit of the mirror rows has the size of `w`, `l` and `fingers`,
and every cascode unit that of `cascode_w`, `cascode_l` and `cascode_fingers`. Both
kinds of unit are centred on one column pitch, set by the wider of the two. Each row ends
in dummy units of its own kind, whose gate, source and drain are tied to `body`. The
centroids of A, B and the C and D in use must coincide, and D needs C.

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
as long as both letters share one centroid, so the pump's up device and its replica are
one group of 16 and 4 units (`AABAAAABAA/AAAABBAAAA`). A pattern whose centroids do not
coincide (`ABAB`, `AAB`) is refused.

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

## Layout checker

Extraction sees neither a missing guard ring nor a moved unit, and it joins shapes that
carry equal labels whether or not any drawn shape joins them. `make check-layout`
therefore holds four rules on every case of tests/cases. It reads the case dict, Magic's
extraction build/rc/CELL.ext (device positions, sizes and terminal nets, port boxes) and
the flattened build/mag/CELL.mag (shapes, wells and labels), and prints one line per
rule and a verdict per cell:

```
check-layout mirror_n_abba: centroid: PASS largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate iin), within 0.005 um
check-layout mirror_n_abba: dummies: PASS 2 rows, each ends in 1 dummy unit(s) of 4 device(s) tied to body, at the row's pitch and unit size
check-layout mirror_n_abba: ring: PASS 1 closed ptap ring(s) tied to body, enclosing 48 devices
check-layout mirror_n_abba: nets: PASS 4 label name(s), each on one group of joined shapes
check-layout mirror_n_abba: PASS in 0.40 s
```

| Rule | What it reads | Fails when |
|---|---|---|
| Centroid | Each device's gate shape in the .mag, found at the point that the .ext gives, and its letter from its terminal nets | The area-weighted centroids of two matched letters differ by more than one grid (0.005 um) in x or y, among devices that share a gate net (the mirror's devices and its cascodes are held apart), or among all devices of a pair, whose letters have gates of their own |
| Dummies | Devices grouped into rows by the height of their gates, split into units of `fingers` devices (`cascode_fingers` in a row on the mirror's `vcas`) from left to right, and the dict's `dummies` | The first or last `dummies` units of a row hold a device with a gate, source or drain off `body`, or an end unit is not where the row's pitch puts it, or differs from the row's units in size |
| Ring | Tap and n-well shapes in the .mag, joined where they touch; the nets that the taps reach through contacts, vias and metal, named by the labels and ports | The dict asks for a ring and no closed loop of tap of that kind exists, a closed ring has no drawn path to the `body` port or reaches another label, an ntap ring does not lie wholly inside n-well or a ptap ring overlaps n-well, or a device is not inside a sound ring of its own kind (ptap for NMOS and passives, ntap for PMOS). A PMOS device must also sit in a well that the ntap ring around it lies in, and an NMOS device outside every n-well. A `ring none` dict passes |
| Nets | Every label, and the groups of shapes joined by drawn material | One label name lies on two or more groups that no drawn shape joins |

A ring is tied to `body` only when drawn shapes join it to the shape that carries the
port `body`. A plain `body` label on the ring does not tie it, because Magic's extraction
merges nodes of equal name and the .ext would show the ring on `body` with no wire to it.

An end dummy must give the end unit the same neighbour that the units inside the row
have. The row's pitch is the lower median of the spacings between its inner units. A row
with only one inner unit takes it from the inner spacings of the rows of the same unit
size, or from all their spacings, dummies included, where no such row has two. The row's
units are anchored on the lower median of their offsets from that pitch, so a moved
inner unit is left to the centroid rule. Each end unit must sit within one grid of its
place on that pitch, with every gate of the same width, height and offset in the unit as
the nearest inner unit's, within one grid.

A device's letter comes from the port on its source or drain and passes to the devices
that share an inner net with it. For the mirror `iin` marks A, `iout` B, `iout2` C and
`iout3` D. For the pair `da` and `sa` mark A, `db` and `sb` B, so a unit of a split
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

On the fifteen cases of tests/cases, `make check-layout` took 3.5 to 4.9 CPU seconds in
six runs on the build machine at commit b0ad040, and at most 0.84 s a cell (`mirror_n_sink`, 116 devices). Its unit tests in tests/check.test draw
small layouts in Tcl. They move one unit or one end dummy by one grid and just past it in
x and in y, in both directions, grow one dummy gate, cut one tap's length out of the
ring, tie the ring to another net or only by a plain label, take away or split the
n-well of an ntap ring, wire an end dummy's gate or drain to a signal, and end a row with
a unit that is not a dummy. For the pair and the extended mirror they draw pairs of common and split
sources, a split pair with one unit wired across to the other source, a 16:4 group with
a unit of either letter moved just within and just past one grid, mirrors with a second
and a third output, and cascode rows whose fingers differ from the mirror rows', checked
against a case that gives the right count and one that gives the other.

## Mirror characterisation

The testbench benches/mirror.sp biases every mirror case but the two at the kit
minimum for 100 uA at each output (25 uA into `iin` of the 1:4 mirror). The sink group
`mirror_n_sink` runs as in the pump, with 10 uA into `iin`, so its outputs carry 100 uA
and 25 uA. `vcas` is held 0.25 V above `iin` for NMOS and 0.25 V below it for PMOS, and
every output not being swept sits at 1.65 V. The bench prints a ratio error for each
output and a drift for each NMOS output. The sign-off runs it at the five corners of the
specification on the RC-extracted netlists.

| Figure | Meaning | Limit |
|---|---|---|
| `ratio_error_pct` | abs(Iout / (N Iin) - 1) at 1.65 V on the output | 2 %, the charge pump's mismatch limit |
| `sink_drift_pct` | largest change of an NMOS mirror's output current from its value at 1.65 V, output from 0.4 to 2.9 V | 5 %, the charge pump's down-flatness limit |

## Known limitations

The mirror and pair cases in tests/cases run from the kit minimum (`mirror_n_min`,
`mirror_p_min`, `pair_n_min`) to the groups of the charge pump, and all are DRC and LVS
clean. The case in tests/cases/misses (`odd_n`) is drawn cleanly but has `ring none`,
so it has no substrate tie of its own. Built in a scratch copy of the project and run
through `signoff run signoff/primitives.toml --only drc,lvs`, it fails the latch-up rule
(LU.b) and LVS on its own. Such a cell is meant to sit inside a ring of the block above
it. A PMOS mirror with `ring none` keeps its n-well, and fails LU.a and LVS (untied
well) in the same way.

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

The sink group is one row of 27 units, 112.7 um long. Drawn as three rows of nine, its
middle units lie 20.51 um from the ptap ring, beyond the 20 um of LU.b, and the
generator refuses it.

The dummies rule needs a row with two inner units of the same size to learn the pitch.
In a cell whose rows each hold one inner unit (pattern `A/B/B/A`), end dummies moved out
by the same amount at every row end pass. The unit test check-3.34 holds this case and is
skipped as a listed miss.

The guard ring cells `ring_ptap` and `ring_ntap` are DRC clean, but `signoff` fails their
LVS with "the schematic holds no device": a ring holds no device, and the LVS reads the
kit's `ptap1` and `ntap1` as wires. Both stay in signoff/pending with a reason that
starts with `tool:`, and the checker's ring rule with its port check stands in.

## Charge pump and PFD

The block `cp_pfd` (ports `vdd vss ref fb iref out`) is a 100 uA charge pump with a
phase-frequency detector, at schematic level so far. Its top schematic
cells/cp_pfd.sch places the PFD and the pump, whose sources are the SPICE subcircuits
cells/pfd.spice and cells/pump.spice. `make` draws cells/pfd.sch and cells/pump.sch from
them with tcl/make_schematic.tcl, so edit the SPICE files rather than the generated
schematics. The design study, with its figures per corner, is in doc/cp_pfd_study.md.

| Testbench | What it does |
|---|---|
| benches/static.sp | Holds UP (then DN) with one clock edge and ramps `out` from 0 to 2.9 V in 29 us, then prints the mismatch, drift and start-up figures and the UP and DN levels. The run fails unless the held flag sits at its rail |
| benches/transfer.sp | Steps the phase error from -2 to +2 ns at 50 MHz in one transient with `out` held at 1.65 V, and prints INL, the dead-zone ratios, supply current and the charge at 0 and +2 ns |
| benches/charge.sp | Clears both PFDs with a common edge, then compares the charge integrated from the output source with the voltage step on 100 pF, at +2 ns |

The post scripts (benches/*_post.tcl) reduce the waveforms with tcl/measure.tcl. The
transfer bench runs at `reltol=1e-4`, because a 5 fC charge is not resolved at the
default tolerance (see the study, section Accuracy of the transfer bench).

## Sign-off

The project needs the `signoff` command on PATH. It is the project's sign-off: it runs
DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, the LEF check,
the committed-view check and the planted faults. The last line it prints decides, and
only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in
signoff/pending, which `make test` prints at the end.

| Configuration | Cells | Run by |
|---|---|---|
| `signoff/primitives.toml` | every case in tests/cases | `make test`, so every CI run |
| `signoff/cp_pfd.toml` | `cp_pfd`, schematic only until the layout exists, at the five corners of the specification | `make test`, so every CI run |
| `signoff/cp_pfd_pvt.toml` | `cp_pfd` at all 45 corners of the full-PVT limits | `make characterise`, never CI |

signoff/primitives.toml plants nine faults, each in a copy of the project. A metal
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

Each of the four checker faults after `centroid_unit_moved` was also run alone through
`signoff run signoff/primitives.toml --only drc,lvs` in a scratch copy of commit f0c2c87
with its patch applied. `ring_label_tie` and `dummy_gate_signal` fail LVS only,
`ntap_well_removed` fails DRC only (NW.e1, LU.a, LU.b, NBL.e), and `dummy_moved` and
`centroid_unit_moved` are clean in both, so only the checker sees them. Run the same
way at commit b0ad040, `pair_source_swapped` passes DRC and fails LVS on `pair_p_fold`.
The LVS of the two guard ring cells is open in signoff/pending (see Known limitations),
so this configuration ends in `SIGNOFF OPEN`.

Both charge pump configurations take the cell, the benches and the project's own
stretch rows from signoff/cp_pfd.common.toml. signoff/cp_pfd.toml adds the planted
fault and two rows that run `transfer` at 3.0 V and -40 C on the ff and fs processes,
where the lag ratio reached 1.30 before the dead-zone work. They are stretch rows until
the block has a layout, and two `[[goal]]` entries hold their schematic figures to 0.7
to 1.3, so a miss fails every CI run. `make characterise` took 13 minutes 47 s on 8
idle cores and 107 CPU minutes at commit 35bd466.

The limits files under signoff/ and spec/ are copies of the locked specification and
are never edited here.

## Tools

| Tool | Version on the build machine | Notes |
|---|---|---|
| Magic | 8.3.629 | layout, GDS, LEF and RC extraction, batch mode with the kit's magicrc |
| xschem | 3.4.7 | schematics, symbols and netlist export with the kit's xschemrc |
| ngspice | 45 | simulation with the kit's models |
| KLayout | 0.30.8 | DRC, run through `signoff` |
| OpenVAF | OpenVAF-reloaded | the plan names OpenVAF 23.5, which is not served here, so the `openvaf` on PATH (OpenVAF-reloaded) is the nearest one; no model is compiled yet |
| tcllib | 2.0 (Debian package) | tcltest and the Tcl library |
| signoff | 1.6c | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk).
`.ci/run` installs the Debian packages it needs and stops with a clear message when a
tool or kit file is missing. xschem needs `$HOME/.xschem` to exist, which `.ci/run`
creates.
