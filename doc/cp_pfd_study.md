# Charge pump and PFD: schematic study

`cp_pfd` is a 100 uA charge pump with a phase-frequency detector for the loop filter of a
PLL. It runs from 3.0 to 3.6 V, holds its up and down currents matched over an output range
of 0.4 to 2.9 V, and is built from sg13_hv devices, cap_cmim and rppd only. This page
describes the circuit as it stands at schematic level, why the current-steering pump was
chosen over source-side switching, and what each row of the specification gives at the
five CI corners. No layout exists yet, so every figure here is a schematic figure.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 3.3 V, 3.0 to 3.6 V |
| `vss` | ground | substrate |
| `ref` | input | reference clock, 50 MHz, CMOS levels |
| `fb` | input | divided oscillator clock |
| `iref` | input | 10 uA bias current, sunk by the block |
| `out` | output | pump output to the loop filter, 0.4 to 2.9 V |

A rising `ref` edge ahead of `fb` asserts UP, and the pump then sources charge into `out`.

## How it works

The PFD (cells/pfd.spice) holds two dynamic flip-flops with their D input tied high. Each
flip-flop has a precharged arm node, a clocked stack and a weak keeper, so a single edge
can hold UP or DN for microseconds. A NAND of the two states resets both through one
inverter with a narrow, long pull-up (0.4/0.8 um), which gives a reset pulse of 230 to
480 ps over the corners, so a 50 ps error still produces full-height current pulses.
Each flip-flop drives a pair of outputs (`up`/`upb`, `dn`/`dnb`) through an inverter
branch and a transmission-gate branch of equal delay. The `dn`/`dnb` output stage has a
strong pull-up and a weak pull-down, so that pair crosses high and the NMOS steering
switches make before they break.

The pump (cells/pump.spice) steers its currents instead of switching them off.

| Part | Devices | Notes |
|---|---|---|
| Down sink | XSD 10/1 x20 under cascode XCD 10/0.5 x20 | 1:10 from the reference stack XSR/XCR, wide-swing cascode |
| Down steering | XWD (to `out`, gate `dn`), XWDD (to the dump node, gate `dnb`), 1.2/0.45 x4 each; dummy XWDX x2 | |
| Up source | XPU 8/0.5, ng 2, x16 | single device, no cascode, near weak inversion |
| Up steering | XWU (to `out`, gate `upb`), XWUD (to the dump node, gate `up`), 6/0.4 ng 2 x4 each; dummy XWUX x2 | |
| Replica, 1:4 | XPR x4, XWUR x1, XWDR x1, XCDR x5, XSDR x5 | switches held on |
| Replica amplifier | complementary folded cascode, inputs XAN1/2 and XAP1/2 of 25/4 (100 um2 each) | drives the up gate `vgp` |
| Clamp | XAK1/XAK2 with reference `vcl` | the out-side input takes the larger of Vout and `vcl` |
| Compensation | XCC 26 x 26 um cap_cmim with XRZ (rppd, about 10 kohm); XCV 20 x 20 um from `vgp` to `vdd` | XCV holds the up gate at each steering edge |
| Dump buffer | NMOS and PMOS five-transistor amplifiers in parallel, tails of about 16 uA each; XKN/XKP decoupling | holds the dump node at V(out) |
| Bias | five branches of about 2 uA from `iref` | cascode, fold and clamp levels |

The replica copies both current paths at a quarter of their size with the switches held
on. The amplifier compares the replica node `rep` with the larger of V(out) and the clamp
level, and moves `vgp` until the replica up current equals the replica down current. The
main up current therefore follows the accurate cascoded down current over the output
range. The clamp keeps the loop from following a vanishing down current when `out` sits
near 0 V (review case R3).

## Results at the five corners

The table comes from `signoff run signoff/cp_pfd.toml` at commit 38c0d58, on the schematic
netlist that xschem exports from cells/cp_pfd.sch. Limits are the specification's.

| Figure | Limit | tt 3.3 V 27 C | ss 3.0 V 125 C | ff 3.6 V -40 C | sf 3.0 V -40 C | fs 3.6 V 125 C |
|---|---|---|---|---|---|---|
| `mismatch_pct` | at most 2 | 0.60 | 1.29 | 0.52 | 0.68 | 0.59 |
| `mismatch_signed_pct` | | +0.60 | -1.29 | +0.52 | +0.68 | +0.59 |
| `iup_drift_pct` | at most 5 | 0.71 | 1.67 | 0.74 | 0.76 | 0.78 |
| `idn_drift_pct` | at most 5 | 0.68 | 0.85 | 0.87 | 0.73 | 0.81 |
| `iup_floor_ua` | at least 50 | 81.0 | 61.9 | 99.4 | 85.3 | 70.5 |
| `inl_pct` | at most 3 | 0.81 | 0.65 | 1.17 | 0.67 | 1.19 |
| `dz_lead_ratio` | 0.7 to 1.3 | 1.047 | 0.991 | 0.991 | 1.040 | 1.018 |
| `dz_lag_ratio` | 0.7 to 1.3 | 0.972 | 0.995 | 1.020 | 1.109 | 0.958 |
| `supply_ua` | at most 350 | 303.4 | 289.4 | 319.8 | 299.9 | 305.8 |
| `q_zero_fc` | abs below 1 (budget) | -0.42 | +0.23 | +0.44 | +0.02 | +0.91 |
| `q_2ns_fc` | 180 to 220 (Icp times 2 ns within 10 %) | 188.3 | 190.2 | 186.2 | 194.1 | 183.0 |
| `charge_error_pct` | at most 10 | 0.02 | 0.48 | 0.57 | 0.40 | 0.36 |
| `replica_error_mv` at 2.9 V | | +0.20 | -3.28 | +0.67 | -0.66 | +0.64 |

`q_2ns_fc` is the hand check of the transfer arithmetic against Icp times 2 ns, and
`charge_error_pct` compares the charge integrated from the output source with the voltage
step of a 100 pF capacitor in a second simulation (benches/charge.sp). Both are stretch
rows until the layout exists. `replica_error_mv` is V(rep) - V(out) at 2.9 V during the
static ramp, so it contains the loop's lag behind the 0.1 V/us ramp as well as the
amplifier's offset.

The 40 mismatch samples of `mismatch_mc` at tt_3v3_27 (same run) give a mean of +1.07 %
and a 3-sigma spread of about 7.5 %, so mean plus 3 sigma reaches 8.6 % against the
+/-6 % of the stretch row. At ss_3v0_125 (`signoff sim signoff/cp_pfd.toml static
--schematic --samples 40 --corner ss_3v0_125`, commit 38c0d58) the samples spread from
-9.6 to +10.3 %, as the second review expected for the 3.0 V corners, and the stretch
row `mismatch_mc_3v0` now samples that corner in every run. Neither row is met. The up device pair XPU/XPR sits near weak
inversion with 64 um2 for the main device and 16 um2 for the replica, and its threshold
mismatch goes almost one to one into the current ratio. A longer and larger up pair would
cut it, at the cost of the headroom at 2.9 V and 3.0 V.

### Where the mismatch comes from

Samples with the kit's mismatch switched off on all but one group of devices (own
scratch decks with signoff's seeds, which reproduced signoff's first eight tt samples and
its ss result) give the sigma of (Iup - Idn)/Icp at tt_3v3_27:

| Group | Sigma |
|---|---|
| up pair XPU/XPR | 1.69 % |
| down sink pair XSD/XSDR | 1.59 % |
| cascodes and switches | 0.06 % |
| replica amplifier | 0.12 % |

Both current pairs run at a gm/Id of 11 to 15. The kit's mismatch model also draws each
instance's length with a sigma of 3 nm whatever its m, which is 0.6 % at L = 0.5 um, so
the up pair gains little from more instances and needs a longer L. At ss_3v0_125 the sigma is 1.87 % at mid-range and 2.90 % at Vout = 2.9 V,
where the amplifier's offset takes over (2.16 %, mostly from its NMOS load mirror
XAM1/XAM2 and cascodes XAC3/XAC4). Three recorded attempts did not find a pump that
meets the stretch rows and every binding row:

| Attempt | Change | Mismatch samples, mean -/+ 3 sigma | Binding rows |
|---|---|---|---|
| 1 | sinks and iref-gated bias at L = 2 um, up pair at L = 1 um | tt -2.9 to +4.5 %, ss -14.4 to +6.5 % | static mismatch 5.1 % at ss (the larger up pair slows the replica loop) |
| 2 | as 1, up pair with four times the area, larger amplifier load mirror | ss -9.7 to +4.6 % | static mismatch -3.2 % at ss |
| 3 | sinks at L = 2 um, up pair 12/0.75, up switches doubled, faster amplifier | tt -3.4 to +5.0 %, ss -4.9 to +5.7 % | supply up to 393 uA, dead-zone ratios 0.55 to 1.68, Q(0) to -2.5 fC, start-up 45.5 uA at ff |

Attempt 3 shows that the spread can be brought inside +/-6 %. Its misses come from the
extra bias current that the longer reference device forces through the L = 1 um bias
devices and, most likely, from the doubled up switches. The next attempt keeps the
larger pairs and amplifier load, returns the switches to their size, and moves the
iref-gated bias devices to L = 2 um.

## Review cases at schematic level

| Case | Condition | Result | Command |
|---|---|---|---|
| R1, offset charge | Q(0) at the five process corners at 3.0 and 3.6 V | within +/-0.91 fC, see below | `signoff sim signoff/cp_pfd.toml transfer --schematic --samples 0 --at vdd=3.0,3.6` |
| R2, supply current | ff, -40 C, 3.6 V | 319.8 uA against 350 | `signoff run signoff/cp_pfd.toml` |
| R3, start-up | least Iup from 0 to 0.4 V | 61.9 uA (ss) or more | `signoff run signoff/cp_pfd.toml` |
| R4, replica accuracy | V(rep) - V(out) at 2.9 V and vdd = 3.0 V | -3.28 mV at ss 125 C, -0.50 mV at ff -40 C, see below | `signoff sim signoff/cp_pfd.toml static --schematic --samples 0 --at vdd=3.0` |
| R5, held state | UP and DN levels in `static` | every held flag within 0.01 V of its rail, every idle one below 2.3 mV | `signoff run signoff/cp_pfd.toml` |

Offset charge Q(0) in fC and the dead-zone ratios, with each corner's temperature and the
supply forced to 3.0 and 3.6 V (`signoff sim signoff/cp_pfd.toml transfer --schematic
--samples 0 --at vdd=3.0,3.6`, commit 38c0d58):

| Process, temperature | Q(0) at 3.0 V | Q(0) at 3.6 V | dz lead / lag at 3.0 V | dz lead / lag at 3.6 V |
|---|---|---|---|---|
| tt, 27 C | +0.50 | +0.87 | 1.056 / 1.057 | 1.122 / 1.115 |
| ss, 125 C | +0.23 | +0.79 | 0.991 / 0.995 | 1.035 / 0.887 |
| ff, -40 C | -0.50 | +0.44 | 0.974 / 1.300 | 0.991 / 1.020 |
| sf, -40 C | +0.02 | +0.04 | 1.040 / 1.109 | 1.098 / 1.121 |
| fs, 125 C | +0.14 | +0.91 | 1.027 / 0.957 | 1.018 / 0.958 |

Every Q(0) lies inside +/-1 fC. Note that ff at 3.0 V, which is not a CI corner, puts the
lag ratio at 1.2999, on the edge of its window, so the full PVT run must be watched there.

V(rep) - V(out) at 2.9 V with the supply forced to 3.0 V (`signoff sim
signoff/cp_pfd.toml static --schematic --samples 0 --at vdd=3.0`, commit 38c0d58), in mV:
-1.23 at tt, -3.28 at ss 125 C, -0.50 at ff -40 C, -0.66 at sf and -2.56 at fs. These
include the lag behind the ramp, and the mismatch row holds at every one of these runs
(1.29 % at ss, 0.72 % or less elsewhere).

## Source-side switching

The second pump variant (cells/pump_source.spice) switches the up device at its source
and the down sink at its source, and draws no steered current between pulses. It reuses
the amplifier, bias and clamp of the steering pump as it was at commit e15655b, and it
ran with the PFD and testbenches of that commit. Three recorded attempts ended as below (attempt 3,
`signoff sim signoff/cp_pfd.toml static` and `transfer` with `--schematic --samples 0`).

| Corner | mismatch % | iup_drift % | inl % | dz_lead | dz_lag | supply uA | q_zero fC |
|---|---|---|---|---|---|---|---|
| tt | 0.83 | 0.61 | 1.79 | 1.218 | 0.976 | 189.4 | -0.19 |
| ss | 16.22 | 16.35 | 1.60 | 1.179 | 0.868 | 166.4 | +1.37 |
| ff | 0.75 | 0.76 | 2.42 | 0.999 | 1.177 | 224.5 | -0.47 |
| sf | 5.94 | 5.90 | 2.31 | 0.778 | 1.344 | 187.3 | -0.93 |
| fs | 0.81 | 0.56 | 1.41 | 1.364 | 0.829 | 188.7 | +1.45 |

When a source switch opens, its current device stays biased and drags its own source node
until it cuts off, and that charge comes from or goes to `out`. This tail is 50 to 70 fC
per edge against the 5 fC of a 50 ps error, and it must turn on again from a discharged
node (Iup reaches 90 uA after 0.3 ns, Idn after 1.1 to 2.0 ns). The offset charge is then
the difference of two tails of 60 to 78 fC, which do not track with temperature, so
Q(0) reaches +1.45 fC at fs and the dead-zone ratios leave their window at fs and sf.
With steering the switched nodes never move, the tails are 2 to 7 fC, and the currents
reach 90 uA within 36 to 92 ps. The static misses at ss and sf in this table look like those
of the steering pump at the same commit, which came from its slow replica loop and have
since been fixed as described below. The source-switched pump was not run again with the
faster loop. Source switching saved about 100 uA of supply current in
attempt 1 and about half of that in attempt 3, but the supply row is met with steering
too, so steering is the frozen topology.

## Design history of the steering pump

| Step | Change | Effect |
|---|---|---|
| First pump | W/L 64 up device, replica amplifier with a 180 kHz loop at ss, 2.9 V | met every static row in an ideal DC sweep, but in the transient `static` bench at ss Iup fell from 100 to 83 uA between 2.75 and 2.9 V (mismatch 19.2 %), and at sf to 7.4 % |
| Faster loop | up pair x4 wider, NMOS tail of the amplifier x10, shorter cascodes, zero resistor XRZ, XCV on `vgp` | loop bandwidth at ss, 2.9 V from 158 kHz to 3.2 MHz, ramp lag from 32 to 3.3 mV, static rows met at all corners, but `dz_lag_ratio` 1.74 to 1.80 at ff |
| Make before break | `dn`/`dnb` cross high, dummy switches, dump buffer tails doubled, longer reset | every row met at the five corners (table above) |

The ff dead-zone miss came from the NMOS steering pair: with `dn` and `dnb` crossing at
mid-supply both switches were briefly off, the sink's drain node discharged, and the
charge came back from `out` on the next edge. Making the NMOS pair overlap removed it.
Making the PMOS pair overlap as well did not improve the ratios.

## Open points

- The mismatch stretch rows miss at tt (8.6 % against 6 %) and at ss_3v0_125 (10.3 %),
  after three recorded attempts (see Where the mismatch comes from).
- The replica amplifier has 52 to 66 dB of gain, short of the 70 dB target of the
  architecture's headroom table, and its systematic offset is 1.2 to 1.5 mV at the
  3.6 V corners against the 1 mV target of review case R4. Both figures come from
  open-loop probes of the amplifier in scratch decks during the loop work, which are not
  committed. The static rows hold anyway,
  because the wide up device keeps `vgp` at 1.7 V or more at 2.9 V.
- The start-up floor at ss is 61.9 uA, with 12 uA of margin, and it is read while the
  replica loop still settles from the UP edge.
- With a 50 ps time step, small netlist changes moved single window charges by 0.5 to
  1.5 fC in the dead-zone work, so `q_zero_fc` (0.91 fC at fs) must be checked again
  after extraction. A run of `transfer` with a 20 ps maximum step stopped with
  "timestep too small" at every corner, so the bench keeps 50 ps.
- The compensation and hold capacitors take about 1080 um2 of cap_cmim, which the area
  budget of the architecture does not list separately.

## Simulation cost

User CPU seconds per corner, each corner run alone on the final netlist (`signoff sim`
with `--corner`; `static` and `transfer` during the dead-zone work, `charge` under
`/usr/bin/time` with `-j 1` at commit 38c0d58).

| Testbench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `static` (UP and DN runs) | 22.4 | 19.7 | 22.5 | 21.5 | 17.8 |
| `transfer` | 51.9 | 47.1 | 40.6 | 39.4 | 46.2 |
| `charge` (two copies of the block) | 28.7 | 29.0 | 29.9 | 23.5 | 19.3 |

A whole `signoff run signoff/cp_pfd.toml` with the 40 mismatch samples took 3 minutes of
wall time and 20 minutes of CPU time on 8 cores.
