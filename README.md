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
| `make test` | Builds the cells, runs the Tcl unit tests (`tclsh tests/all.tcl`) and `signoff run` on `signoff/primitives.toml` and `signoff/cp_pfd.toml`, then prints signoff/pending. `.ci/run` calls exactly this |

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
| `device` | `sg13_hv_nmos` or `sg13_hv_pmos` for the mirror | required |
| `w`, `l` | Width of one unit over all its fingers, and length, in um | required |
| `fingers` | Fingers of one unit | 1 |
| `pattern` | One letter a unit, rows separated by `/` (`ABBA`, `ABBA/BAAB`) | required |
| `dummies` | Dummy units at each row end | 1 |
| `ring` | `ptap`, `ntap` or `none` | `ptap` for NMOS, `ntap` for PMOS |
| `tap_pitch` | Largest distance in um between ring contacts | densest legal |

A dict is refused before anything is drawn, with one line that names the key and value,
and no file is written. The generator refuses an unknown key, an unknown device, a size
below the kit minimum (L 0.45 um for NMOS, 0.40 um for PMOS, 0.30 um of width per
finger), a width per finger or a length off the 5 nm grid, non-positive `fingers` or
`tap_pitch`, a pattern letter with no role, rows of unequal length, a missing key, and
any message that the kit's `magic::gencell` code prints while it checks or draws a unit
(the kit clamps a bad value and goes on drawing, so such a message is treated as a
refusal).

## Cascoded current mirror

The generator `cascode_mirror` draws a wide-swing cascoded mirror. `A` units form the
reference side and `B` units the output side, so the ratio is the count of B over the
count of A (`BBABB` gives 1:4). The mirror devices are placed in the pattern's rows, and
the cascodes in the same number of rows above them with the same pattern. Each row ends
in dummy units whose gate, source and drain are tied to `body`.

| Port | Connection |
|---|---|
| `iin` | Reference current input, drain of the reference cascode and gate of every mirror device |
| `iout` | Output, drain of the output cascode |
| `vcas` | Gate of every cascode device |
| `body` | Sources of the mirror devices, dummies, and the guard ring (vss for NMOS, vdd for PMOS) |

The schematic of each primitive is hand-drawn in xschem under cells/
(`cascode_mirror_n.sch`, `cascode_mirror_p.sch`) with the parameters `W`, `L`, `NF`, `MA`
and `MB`. For each case the build writes a one-instance wrapper and exports it
hierarchically with the top level as a subcircuit. The flat export is not used, because
it drops the `.subckt` line. A netlist without its `.subckt CELL` line is refused.

## Mirror characterisation

The testbench benches/mirror.sp biases every mirror case for 100 uA of output
current (25 uA into `iin` of the 1:4 mirror), with `vcas` held 0.25 V above `iin` for
NMOS and 0.25 V below it for PMOS, and prints two figures for each cell. The sign-off
runs it at the five corners of the specification on the RC-extracted netlists.

| Figure | Meaning | Limit |
|---|---|---|
| `ratio_error_pct` | abs(Iout / (N Iin) - 1) at 1.65 V on the output | 2 %, the charge pump's mismatch limit |
| `sink_drift_pct` | largest change of an NMOS mirror's output current from its value at 1.65 V, output from 0.4 to 2.9 V | 5 %, the charge pump's down-flatness limit |

## Known limitations

The cases in tests/cases run from the kit minimum (`mirror_n_min`, `mirror_p_min`) to
the 100 uA current sources of the charge pump, and all are DRC and LVS clean. The case
in tests/cases/misses (`odd_n`) is drawn cleanly but has `ring none`, so it has no
substrate tie of its own. Built in a scratch copy of the project and run through
`signoff run signoff/primitives.toml --only drc,lvs`, it fails the latch-up rule
(LU.b) and LVS on its own. Such a cell is meant to sit inside a ring of the block above
it.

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

Both charge pump configurations take the cell, the benches and the project's own
stretch rows from signoff/cp_pfd.common.toml. signoff/cp_pfd.toml adds the planted
fault and two rows that run `transfer` at 3.0 V and -40 C on the ff and fs processes,
where the lag ratio reached 1.30 before the dead-zone work. They are stretch rows until
the block has a layout, and two `[[goal]]` entries hold their schematic figures to 0.7
to 1.3, so a miss fails every CI run. `make characterise` took 21 minutes on 8 cores
and 122 CPU minutes at commit e43966f.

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
