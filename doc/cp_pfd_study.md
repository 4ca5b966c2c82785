# Charge pump and PFD: schematic study

`cp_pfd` is a 100 uA charge pump with a phase-frequency detector for the loop filter of a
PLL. It runs from 3.0 to 3.6 V, holds its static up and down currents matched over an
output range of 0.4 to 2.9 V, and is built from sg13_hv devices, cap_cmim and rppd only.
This page describes the circuit as it stands at schematic level, why the
current-steering pump was chosen over source-side switching, and what each row of the
specification gives at the 45 corners of the full-PVT limits. Only the PFD is laid out
so far (section PFD layout), so every other figure here is a schematic figure.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 3.3 V, 3.0 to 3.6 V |
| `vss` | ground | substrate |
| `ref` | input | reference clock, 50 MHz, CMOS levels with edges of 100 ps, as the testbench drives them; the dead-zone rows fail with edges of 3 ns |
| `fb` | input | divided oscillator clock, CMOS levels with edges of 100 ps, as the testbench drives them; the dead-zone rows fail with edges of 3 ns |
| `iref` | input | 10 uA bias current, sunk by the block |
| `out` | output | pump output to the loop filter, 0.4 to 2.9 V |

A rising `ref` edge ahead of `fb` asserts UP, and the pump then sources charge into `out`.

## How it works

The PFD (cells/pfd.spice) holds two dynamic flip-flops with their D input tied high. Each
flip-flop has a precharged arm node, a clocked stack and a weak keeper, so a single edge
can hold UP or DN for microseconds. A NAND of the two states resets both through one
inverter, and a 2/2.3 um gate capacitor on the NAND output sets the delay. At zero phase
error both currents then flow into `out` for 313 ps (ff, 3.6 V, -40 C) to 591 ps (ss,
3.0 V, 125 C) on the schematic and 465 to 922 ps in the extracted layout, so a 50 ps
error still produces full-height current pulses. Each flip-flop drives a pair of
outputs (`up`/`upb`, `dn`/`dnb`) through an inverter branch and a transmission-gate
branch of equal delay. The `dn`/`dnb` output stage has a strong pull-up (5 um) and a
weaker pull-down (0.6 um), so that pair crosses high and the NMOS steering switches make
before they break.

The pump (cells/pump.spice) steers its currents instead of switching them off.

| Part | Devices | Notes |
|---|---|---|
| Down sink | XSD 10/2 x20 under cascode XCD 10/0.5 x20 | 1:10 from the reference stack XSR/XCR, wide-swing cascode |
| Down steering | XWD (to `out`, gate `dn`), XWDD (to the dump node, gate `dnb`), 1.2/0.45 x4 each; dummy XWDX x1 | |
| Up source | XPU 12/0.75, ng 2, x16 | single device, no cascode, near weak inversion |
| Up steering | XWU (to `out`, gate `upb`), XWUD (to the dump node, gate `up`), 6/0.4 ng 2 x4 each; dummy XWUX x2 | |
| Replica, 1:4 | XPR x4, XWUR x1, XWDR x1, XCDR x5, XSDR x5 | switches held on |
| Replica amplifier | complementary folded cascode, NMOS inputs XAN1/2 of 50/2 and PMOS inputs XAP1/2 of 25/4 (100 um2 each), fold sources XAS1/2 4/4 x12, load mirror XAM1/2 10/2 x2 | drives the up gate `vgp` |
| Clamp | XAK1/XAK2 with reference `vcl`, set by about 2.6 uA from XB7 into XRCL (rppd, 75 kohm) | the out-side input takes the larger of Vout and `vcl` (0.19 to 0.22 V) |
| Compensation | XCC 34 x 34 um cap_cmim with XRZ (rppd, 14.5 um, about 7.5 kohm); XCV 19 x 19 um from `vgp` to `vdd` | XCV holds the up gate at each steering edge |
| Dump buffer | NMOS and PMOS five-transistor amplifiers in parallel, tails of about 15 and 18 uA; XKN/XKP decoupling | holds the dump node near V(out), with an output conductance of 0.18 mS (section Offset charge under mismatch) |
| Bias | five branches of about 2 uA from `iref`, the iref-gated devices at L = 2 um | cascode, fold and clamp levels |

The replica copies both current paths at a quarter of their size with the switches held
on. The amplifier compares the replica node `rep` with the larger of V(out) and the clamp
level, and moves `vgp` until the replica up current equals the replica down current. The
main up current therefore follows the accurate cascoded down current over the output
range. The clamp keeps the loop from following a vanishing down current when `out` sits
near 0 V (review case R3).

## Results over the 45 corners

The table comes from `make characterise` (`signoff run signoff/cp_pfd_pvt.toml`) at
commit a2a237f, on the schematic netlist that xschem exports from cells/cp_pfd.sch. It
gives the worst corner of each row and its margin to the specification's limit, over
the 45 corners and the added corner ff, 3.0 V, -40 C with rppd at its low corner
(`ff_3v0_m40_rlow`). The last column is the same run at commit 88ec710, before the
sizing of attempt 5 (section Where the mismatch comes from), the compensation change
(section Replica loop stability) and the static testbench's mend (section Start-up
floor).

| Row | Limit | Worst | Corner | Margin | At 88ec710 |
|---|---|---|---|---|---|
| `mismatch` | at most 2 % | 0.97 % | ss, 3.0 V, 125 C | 1.03 % | 1.02 % (fs, 3.0 V, 125 C) |
| `up_flatness` | at most 5 % | 1.58 % | ss, 3.0 V, 125 C | 3.42 % | 1.51 % (ss, 3.0 V, 125 C) |
| `down_flatness` | at most 5 % | 0.98 % | ss, 3.3 V, 125 C | 4.02 % | 0.90 % (fs, 3.0 V, -40 C) |
| `startup_current` | at least 50 uA | 95.5 uA | ff, 3.0 V, 125 C | 45.5 uA | 57.5 uA (fs, 3.0 V, -40 C), read from ringing |
| `inl` | at most 3 % | 1.03 % | fs, 3.6 V, -40 C | 1.97 % | 0.91 % (fs, 3.6 V, 125 C) |
| `dead_zone_lead` | 0.7 to 1.3 | 0.927 to 1.085 | fs, 3.3 V, -40 C and sf, 3.6 V, 125 C | 0.215 | 0.935 to 1.076 |
| `dead_zone_lag` | 0.7 to 1.3 | 0.939 to 1.135 | sf, 3.6 V, 125 C and fs, 3.3 V, -40 C | 0.165 | 0.955 to 1.152 |
| `supply_current` | at most 350 uA | 302.7 uA | ff, 3.6 V, -40 C | 47.3 uA | 329.1 uA (ff, 3.6 V, -40 C) |
| `q_zero_fc` (budget, not a row) | within 1 fC | -0.43 to +0.35 fC | fs, 3.3 V, -40 C and sf, 3.6 V, 125 C | 0.57 fC | -0.48 to +0.36 fC |
| `charge_at_2ns` (stretch) | 180 to 220 fC | 183.3 to 191.2 fC | fs, 3.6 V, 125 C | 3.3 fC | 186.1 to 196.3 fC |
| `charge_cross_check` (stretch) | at most 10 % | 1.07 % | ss, 3.0 V, 125 C | 8.93 % | 0.52 % |
| `replica_pm` (stretch) | at least 45 degrees | 46.7 degrees | ss, 3.6 V, 125 C | 1.7 degrees (0.5 at the CI ff corner) | not measured |
| `mismatch_mc` (stretch), tt, 3.0 V, -40 C | +/-6 % | -5.99 to +6.71 % | | missed | -11.8 to +11.1 % |
| `mismatch_mc_3v0` (stretch), ss, 3.0 V, 125 C | +/-6 % | -6.64 to +5.92 % | | missed | -11.3 to +8.4 % |
| `startup_mc` (stretch), tt, 3.0 V, -40 C | at least 50 uA | 89.0 uA | | 39.0 uA | not measured |
| `startup_mc_3v0` (stretch), ss, 3.0 V, 125 C | at least 50 uA | 90.0 uA | | 40.0 uA | not measured |
| `q_zero_mc` (stretch), tt, 3.3 V, 27 C | within 1 fC | -8.59 to +7.46 fC | | missed | not measured |
| `dead_zone_lead_mc` (stretch), tt, 3.3 V, 27 C | 0.7 to 1.3 | -0.76 to 2.55 | | missed | not measured |
| `dead_zone_lag_mc` (stretch), tt, 3.3 V, 27 C | 0.7 to 1.3 | -0.46 to 2.74 | | missed | not measured |

The sample rows give mean minus and plus 3 sigma over 40 fixed-seed samples. Every
binding row holds at all 46 corners, both dead-zone ratios stay within the 0.85 to 1.15
that the plan keeps for the layout, and Q(0) stays within 0.5 fC. The added corner with
rppd low gave a floor of 96.1 uA, a lag ratio of 1.084 and a phase margin of 50.2
degrees, so it sets no row. The supply current fell by 26 uA, because the longer
iref-gated devices carry 10 to 13 % less bias current. The sample rows of the
mismatch miss at both corners (section Where the mismatch comes from), and those of Q(0)
miss by far (section Offset charge under mismatch). The run took 16499 CPU seconds
(275 CPU minutes) and 34 minutes 45 s of wall time on 8 cores, of which the 40 transfer
samples took about 85 CPU minutes.

INL and the dead-zone ratios are specified and met with `out` at 1.65 V. At 0.4 V and
2.9 V they fail: the offset charge grows until a 50 ps lagging error gives charge of the
wrong sign, INL exceeds 3 %, and the charge per ns of up and of down error falls below
Icp by different amounts, because the dump node is not held while only one current is
steered to `out`. The static up and down currents stay matched over the whole range.

The five corners of signoff/cp_pfd.toml are not all among the 45: its ss corner takes
rppd and cap_cmim at their high corner and its ff corner at their low one. At those
corners, and at 3.0 V and -40 C on the same ff and on fs, where signoff/cp_pfd.toml runs
`transfer` as rows of the project's own, `.ci/run` on a clean clone at commit ebac236
gave:

| Figure | Limit | tt 3.3 V 27 C | ss 3.0 V 125 C | ff 3.6 V -40 C | sf 3.0 V -40 C | fs 3.6 V 125 C | ff 3.0 V -40 C | fs 3.0 V -40 C |
|---|---|---|---|---|---|---|---|---|
| `mismatch_pct` | at most 2 | 0.79 | 1.02 | 0.73 | 0.80 | 0.79 | | |
| `mismatch_signed_pct` | | +0.79 | -1.02 | +0.73 | +0.80 | +0.79 | | |
| `iup_drift_pct` | at most 5 | 0.84 | 1.69 | 0.71 | 0.74 | 0.93 | | |
| `idn_drift_pct` | at most 5 | 0.70 | 0.98 | 0.58 | 0.69 | 0.75 | | |
| `iup_floor_ua` | at least 50 | 98.0 | 97.7 | 97.5 | 98.0 | 97.9 | | |
| `inl_pct` | at most 3 | 0.73 | 0.54 | 0.90 | 0.40 | 1.00 | 0.49 | 0.48 |
| `dz_lead_ratio` | 0.7 to 1.3 | 1.011 | 0.987 | 0.985 | 1.037 | 1.017 | 0.994 | 0.958 |
| `dz_lag_ratio` | 0.7 to 1.3 | 1.033 | 1.016 | 1.070 | 1.012 | 0.986 | 1.081 | 1.104 |
| `supply_ua` | at most 350 | 292.0 | 283.5 | 302.7 | 285.9 | 298.8 | 288.2 | 285.2 |
| `q_zero_fc` | within 1 (budget) | -0.04 | -0.05 | -0.16 | +0.05 | +0.09 | -0.19 | -0.33 |
| `q_2ns_fc` | 180 to 220 (Icp times 2 ns within 10 %) | 186.9 | 188.5 | 185.6 | 191.1 | 183.3 | 189.8 | 190.2 |
| `charge_error_pct` | at most 10 | 0.73 | 1.19 | 0.20 | 0.33 | 0.97 | | |
| `replica_error_mv` at 2.9 V | | -0.47 | -4.00 | -0.23 | -1.10 | -0.34 | | |
| `pm_deg` | at least 45 (stretch, goal) | 51.3 | 54.7 | 45.5 | 50.6 | 46.7 | | |
| `ugf_mhz` | | 20.9 | 14.8 | 26.6 | 26.8 | 15.6 | | |

The replica loop has its least margin, 45.5 degrees, at the ff corner with low rppd and
cap_cmim, 0.5 degrees above its row. Over the 46 corners of `make characterise`, which
keep rppd and cap_cmim typical except at ff_3v0_m40_rlow, the least is 46.7 degrees.

`q_2ns_fc` is the hand check of the transfer arithmetic against Icp times 2 ns, and
`charge_error_pct` compares the charge integrated from the output source with the voltage
step of a 100 pF capacitor in a second simulation (benches/charge.sp). Both are stretch
rows until the layout exists. `replica_error_mv` is V(rep) - V(out) at 2.9 V during the
static ramp, so it contains the loop's lag behind the 0.1 V/us ramp as well as the
amplifier's offset.

The up device pair XPU/XPR sits near weak inversion with 144 um2 for the main device and
36 um2 for the replica, and its threshold mismatch goes almost one to one into the
current ratio. A longer and larger up pair would cut it, at the cost of the headroom at
2.9 V and 3.0 V and of the loop's margin.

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
devices and, most likely, from the doubled up switches.

The attempts below start from the sizes of a probe run at review, which went on from
attempt 3: the sinks and the iref-gated bias devices at L = 2 um, the up pair at 12/0.75,
the switches at their old size, the NMOS input pair at 50/2, the fold sources at 4/4
m 12, the load mirror at 10/2 and XCV at 17 um. The samples are the 40 of
`mismatch_mc_3v0`, from `signoff sim signoff/cp_pfd_pvt.toml static --schematic --corner
ss_3v0_125 --samples 40` (about 1500 CPU seconds each).

| Attempt | Change | Commit | ss, 3.0 V, 125 C, mean -/+ 3 sigma | Other rows |
|---|---|---|---|---|
| 4 | the probe's sizes | 9d8b12f | -6.26 to +5.42 % | replica loop margin 16.1 degrees (case P2); the five CI corners and the two 3.0 V, -40 C rows of `transfer` met, ratios 0.934 to 1.123, Q(0) -0.47 to 0.00 fC, supply 302.7 uA |
| 5 | as 4, XRZ 14.5 um and XCC 34 um for the loop's margin | 3b32e6f | -6.46 to +6.00 % | margin 48.5 degrees or more over the 45 corners; the 45-corner run is in Results over the 45 corners |
| 6 | as 5, load mirror XAM1/XAM2 at 10/4 | not committed | -6.11 to +5.79 % | margin 39.6 degrees at ss, 3.6 V, 125 C, and below 45 at 22 of the 46 corners |

Attempt 5 is the adopted pump, with XCV grown to 19 um afterwards for Q(0) (commit
a2a237f). In `make characterise` at that commit its samples reach -6.64 to +5.92 % at
ss, 3.0 V, 125 C (sigma 2.09 %) and -5.99 to +6.71 % at tt, 3.0 V, -40 C (sigma
2.12 %). The 40 samples of `mismatch_mc` that every CI run takes at tt, 3.3 V, 27 C
reach -5.36 to +6.05 % (`signoff sim signoff/cp_pfd.toml static --schematic --corner
tt_3v3_27 --samples 40` at the same commit, 1121 CPU seconds). Samples 1 to
16 of attempt 4, run again with the kit's mismatch left on one group only, gave these
sigmas at that corner:

| Group | Sigma |
|---|---|
| up pair XPU/XPR | 1.26 % |
| down sinks, their cascodes and the reference stack | 1.20 % |
| amplifier | 1.05 % |
| amplifier load mirror XAM1/XAM2 alone (12 samples) | 0.80 % |
| amplifier NMOS inputs and tail alone (12 samples) | 0.89 % |
| amplifier cascodes XAC3/XAC4 alone (12 samples) | 0.02 % |
| all devices (the same 16 samples) | 1.82 % |

The three groups weigh about the same, so no single change brings the spread inside
+/-6 %. The worst samples miss at Vout = 2.9 V, where the up path has 100 mV left and
the amplifier's offset weighs most (in sample 3 of attempt 5 the up current falls by 2.6 % from 2.8
to 2.9 V while the down current stays flat). Attempt 6 cut the
load mirror's share, but the larger mirror adds capacitance at its gate node and lowers
the loop's margin below 45 degrees. A larger input pair would load `rep` in the same
way, and larger current pairs would cost area that the area row does not leave (design
review, case P1). Both sample rows therefore stay missed, and signoff/pending keeps
`lubra:stretch:mismatch_mc` with the figures of the adopted pump.

At tt, 3.0 V, -40 C, the first typical corner of `make characterise`, mean plus 3 sigma
reaches 11.4 % at commit e43966f against 8.6 % at tt, 3.3 V, 27 C. In the run at commit
d1ef8a5 (11.6 %) samples 1, 4, 15 and 22 had their clamp level at 1.6 to 2.8 V (see
Operating points). The resistive clamp removed that and left the spread almost as it
was, so the clamp did not set it.

## Dead-zone margin

A 50 ps error moves 5 fC, so the dead-zone ratios are set mostly by the offset charge
Q(0): each ratio is about 1 +/- Q(0)/5 fC, times the small-signal gain of the
transfer, which lies between 0.99 and 1.04. To keep both ratios within 0.85 to 1.15,
Q(0) must stay within about 0.5 fC, which is a timing skew of 5 ps between the up and
down pulses. The up and down currents themselves match to 0.1 % at 1.65 V, so the skew
is the whole story.

With the transfer bench corrected (see Accuracy of the transfer bench), the design of
commit d1ef8a5 put Q(0) between -0.37 fC (fs, 3.0 V, -40 C) and +0.91 fC (ff, 3.6 V,
125 C). At 27 C, Q(0) rose by 0.45 to 0.7 fC from 3.0 to 3.6 V at every process. Current probes in
series with each steering switch, at tt and 27 C, gave equal effective up and down
widths at 3.0 V (508.8 and 508.7 ps) and a down pulse 5.7 ps narrower than the up pulse
at 3.6 V (416.4 against 422.1 ps). The pull-down width of the `dn` driver, which sets
how high the `dn`/`dnb` pair crosses, turned out to decide how Q(0) moves with supply.

The attempts below were simulated with a scratch deck that keeps the transfer bench's
edges, window and reltol of 1e-4 but runs only four cycles each at 0, +50 ps, -50 ps
and 0 (330 ns, 18 CPU s a corner). At fs, 3.0 V, -40 C it gave Q(0) of -0.37 and
-0.35 fC where the transfer bench at reltol 1e-4, chgtol 1e-16 and a 10 ps step gave
-0.36 fC. The deck is not committed. The last line is the adopted design in `make
characterise`.

| Attempt | Change from d1ef8a5 | Corners | Lead ratio | Lag ratio | Q(0), fC | Worst distance from 1 |
|---|---|---|---|---|---|---|
| 0 | none | 45 | 0.949 to 1.162 | 0.831 to 1.118 | -0.37 to +0.91 | 0.169 (ff, 3.6 V, 125 C) |
| 1 | `dn`/`dnb` pull-downs 0.4 to 0.6 um | 8 | 0.947 to 1.018 | 0.953 to 1.124 | -0.42 to +0.13 | 0.124 (sf, 3.6 V, -40 C); 3.6 V now below 3.0 V |
| 2 | pull-downs 0.45, 0.5 and 0.55 um | 8 | | | | 0.122, 0.131 and 0.125 |
| 3 | pull-downs 0.5 um | 45 | 0.909 to 1.068 | 0.933 to 1.159 | -0.63 to +0.41 | 0.159 (fs, 3.3 V, -40 C); cold corners now low |
| 4 | as 3, one change at a time: up dummy halved, down dummy halved, down dummy 1.5 times, `dn` pull-ups 4 um, pull-downs 0.55 um, reset pull-up L 0.6 or 1.0 um | 13 | | | | 0.146, 0.135, 0.173, 0.203, 0.177, 0.192, 0.139 |
| 5 | as 3, down dummy halved and `predrive_up` pull-down 0.75 um; the same with reset L 1.0 um; the same with the down dummy removed | 13 | | | | 0.118, 0.114, 0.115 |
| 6 | as 3, down dummy removed, `predrive_up` pull-down 0.75 um, pull-downs 0.55 um | 45 | 0.930 to 1.101 | 0.899 to 1.094 | -0.31 to +0.61 | 0.101 (ff, 3.6 V, 125 C) |
| 7 | as 6 with the down dummy halved and reset L 1.0 um | 45 | 0.961 to 1.095 | 0.898 to 1.092 | -0.26 to +0.53 | 0.102 (sf, 3.6 V, 125 C) |
| 8 | as 7 with pull-downs 0.6 um | 45 | 0.943 to 1.071 | 0.914 to 1.095 | -0.36 to +0.46 | 0.095 (fs, 3.3 V, -40 C) |
| 8 | the same, `make characterise` at commit e43966f | 45 | 0.947 to 1.068 | 0.909 to 1.100 | -0.27 to +0.46 | 0.100 (ff, 3.3 V, -40 C) |

The down dummy XWDX sets how Q(0) moves with temperature: a smaller dummy raises the
cold corners and lowers the hot ones. The `predrive_up` pull-down widens the up pulse
at every corner, and the longer reset pull-up lengthens both pulses, which moved Q(0)
little. What remains is a rise of Q(0) with temperature, up to 0.5 fC from -40 to
125 C, which none of these changes removed.

## Accuracy of the transfer bench

The dead-zone charges are 5 fC, so each picosecond of error in an edge counts 0.1 fC.
The bench was run at fs, 3.0 V, -40 C and at sf, 3.3 V, 27 C with other settings, and
each result was compared with a reference at `reltol=1e-5`, `chgtol=1e-17`,
`abstol=1e-14`, `vntol=1e-7` and a 2 ps maximum step. The runs used the bench's deck
with only its options and `tran` line changed, signoff's model header and the bench's
post script, in scratch folders.

On the design of commit d1ef8a5:

| Settings | fs 3.0 V -40 C: lead / lag / Q(0) fC | sf 3.3 V 27 C: lead / lag / Q(0) fC | CPU s |
|---|---|---|---|
| reltol 1e-3, 50 ps (the old bench) | 0.933 / 1.305 / -0.28 | 1.184 / 0.838 / -0.56 | 41, 38 |
| reltol 1e-4, 50 ps (the bench now) | 0.949 / 1.114 / -0.35 | 1.058 / 0.971 / +0.37 | 52, 61 |
| chgtol 1e-16, 50 ps | 0.961 / 1.118 / -0.47 | 1.053 / 0.998 / +0.22 | 64, 62 |
| gear integration, 50 ps | 1.062 / 1.133 / -0.59 | 1.117 / 0.941 / +0.58 | 59, 57 |
| 10 ps maximum step | 0.949 / 1.109 / -0.36 | 1.071 / 0.966 / +0.33 | 209, 195 |
| reltol 1e-4, chgtol 1e-16, 10 ps | 0.949 / 1.110 / -0.36 | 1.075 / 0.964 / +0.34 | 258, 260 |
| reference | 0.948 / 1.111 / -0.36 | 1.074 / 0.964 / +0.34 | 1198, 1148 |

On the design of commit e43966f:

| Settings | fs 3.0 V -40 C: lead / lag / Q(0) fC | sf 3.3 V 27 C: lead / lag / Q(0) fC | CPU s |
|---|---|---|---|
| reltol 1e-3, 50 ps (the old bench) | 1.067 / 1.141 / +0.05 | 1.130 / 0.810 / -0.29 | 52, 44 |
| reltol 1e-4, 50 ps (the bench now) | 0.996 / 1.082 / -0.24 | 1.045 / 0.986 / +0.15 | 57, 56 |
| reltol 1e-4, chgtol 1e-16, 10 ps | 0.979 / 1.075 / -0.21 | 1.048 / 0.993 / +0.19 | 237, 235 |
| reference | 0.979 / 1.074 / -0.21 | 1.047 / 0.993 / +0.19 | 1196, 1172 |

The old bench was off by up to 0.19 in a ratio and 0.9 fC in Q(0), so the lag ratio of
1.305 that failed the specification at fs, 3.0 V, -40 C was mostly the bench's own
error. At `reltol=1e-4` the bench is within 0.018 of the reference in every ratio and
within 0.04 fC in Q(0) at both corners and on both designs, inside the 0.03 and 0.2 fC
that the bench must hold. It costs 10 to 25 % more CPU time than the old bench. `chgtol`
alone missed the 0.03 at sf (0.034 in the lag ratio), and gear integration missed both
bounds (0.11 in the lead ratio and 0.24 fC in Q(0)).

On the design of commit d1ef8a5, a run at `reltol=1e-4` with a 20 ps maximum step
stopped at 970 ns at fs, 3.0 V, -40 C with "timestep too small", and ngspice named
`vout#branch`, the current of the ideal source that holds `out` at 1.65 V, at a `ref`
edge. The run at sf, 3.3 V, 27 C went through. With 1 ohm in series with that
source the run went through too, and gave 0.955 / 1.111 / -0.36 fC, next to the
reference. It still stopped with the dummy switches XWUX and XWDX removed, so the
trouble lies in the Newton iteration on the current of an ideal source across a clock
edge, not in a pump node. The bench keeps the ideal source, because its 50 ps step has
not stopped at any of the 45 corners, and neither did the 10 ps and 2 ps runs above.

ngspice writes some time points twice at a breakpoint, or less than 1 fs apart, when
the step collapses there. The reduction refuses a waveform whose time does not
increase, so the 2 ps reference and the 20 ps run with 1 ohm were reduced from copies
with the second row of each equal pair dropped. The transfer bench now writes 12
digits (`set numdgt=12`), so that steps below 1 fs stay distinct, but a point written
twice still stops its run. No run of the 50 ps bench has written one.

## Operating points

The first full-PVT run (`make characterise` at commit d1ef8a5) noted that one operating
point of `static` converged only through ngspice's transient fallback. It was mismatch
sample 15 at tt, 3.0 V, -40 C, in both the UP and the DN run: dynamic gmin, true gmin and
source stepping all failed. In that sample the clamp level `vcl` sat at 1.57 V, and in
samples 1, 4 and 22 at 2.75, 2.73 and 1.64 V, against 0.09 to 0.28 V at every corner
without mismatch. `vcl` was the drain of a PMOS source of about 2.6 uA feeding a stack of three
small NMOS devices with a saturated current of about 3 uA. Wherever mismatch let the
source outrun the stack, the node rose towards the rail. In a
scratch copy of sample 15 the operating point converged at once when `vcl` was set by a
resistor, or when the source was halved, while nodesets on `vcl` or on the PFD states did
not help.

The circuit now sets `vcl` with 75 kohm of rppd (XRCL) under the same source, which
gives the node a defined impedance at every corner and sample. `vcl` lies at 0.19 to 0.22 V
over the 45 corners, and no operating point of `make characterise` at commit e43966f
needed the transient fallback. The start-up floor is 60.5 uA at its worst (ff, 3.0 V,
-40 C), against 62.2 uA with the old clamp.

The PFD flip-flops have two stable states, and the operating point may also land on the
symmetric point between them (both states at 1.2 to 1.5 V), which resolves in the first
nanoseconds. `static` and `transfer` clear the PFD with a common edge on `ref` and `fb`
before they measure. `charge` had no such edge, and at sf, 3.6 V, -40 C its second copy
left the operating point with DN set, paired every `fb` edge with the following `ref`
edge, and sank current for 18 ns of every 20 ns, so `charge_cross_check` read 894 %
in that run. The bench now clears both copies with a common pulse at 1 ns, and the
figure is 0.53 % or less at all 45 corners (commit e43966f). This start state is the
bench's choice. In a loop the other state reads as a phase error of -18 ns instead of
+2 ns, which lies inside the PFD's range of one period. No loop was simulated.

## Start-up floor

The `startup_current` row is read by the static testbench, which holds UP with one
`ref` edge at 25 ns and then ramps `out` from 0 V. Up to commit 3dd94bc the ramp began at
50 ns, and the floor was the current at the first points of the ramp. Those points lay in
the settling of the replica loop from the UP edge, and the trapezoidal rule rang on
i(Vout) there, from one time point to the next, between 51 and 125 uA at ff, 3.0 V,
-40 C. Which phase of the ringing the bench sampled set the figure, so it read 60.5 uA at
that corner in `make characterise` at commit e43966f and 97.8 uA in a scratch run of the
design of commit 3dd94bc (review case P3).

The testbench now holds `out` at 0 V for 1 us and ramps it from 1 us to 30 us at the same
0.1 V/us, and it integrates with the Gear method. The replica loop settles within 0.2 us
at ff, 3.0 V, -40 C and within 0.6 us at ss, 3.0 V, 125 C. After the UP edge the up
current dips to about 87 uA for some 30 ns before it settles. The floor is read from the
ramp only, so that dip is not part of it.

| Run at ff, 3.0 V, -40 C (UP run) | Pump | Floor (uA) |
|---|---|---|
| testbench before the mend, trapezoidal, ramp from 50 ns | commit 3dd94bc | 97.76 |
| testbench before the mend, trapezoidal, ramp from 50 ns | commit 9d8b12f | 97.67 |
| testbench after the mend, Gear, ramp from 1 us | commit 3dd94bc | 97.46 |
| testbench after the mend, Gear, ramp from 1 us | commit 9d8b12f | 97.16 |
| benches/static_check.sp, Gear with a 0.5 ns step, least Iup from 0 to 0.4 V | commit 9d8b12f | 97.01 |

The rows before the mend are scratch copies of the `signoff sim` run folder with the
netlist and post script of the commit named. The check deck
benches/static_check.sp repeats the UP run with a step ten times smaller and ngspice's
own minimum search, and its floor is 0.16 % below the testbench's. It settles to
97.16 uA before the ramp, the same as the testbench. Both read the floor at 0 V, where
the clamp holds the replica at `vcl` and the current is set by the down replica at that
level. The post script finds the end of the hold in the waveform and refuses a hold
shorter than 0.8 us. The reduction tests in tests/bench_post.test cover a dip during the
hold, which must be skipped, a least current at 0 V and at 0.4 V and just past 0.4 V,
and holds of 0.79 and 0.81 us.

## Offset charge under mismatch

Between pulses the up current flows into the dump node and the down current out of it,
and the dump buffer holds that node at V(out). At each reset pulse the drain nodes `nup`
and `ndn` move from the dump level to V(out), so any offset of the dump node is carried
into `out` (review case P4). `make characterise` runs `transfer` on 40 mismatch samples
at tt_3v3_27 for that reason, with the stretch rows `q_zero_mc`, `dead_zone_lead_mc` and
`dead_zone_lag_mc`.

The first such run, `signoff sim signoff/cp_pfd_pvt.toml transfer --schematic --corner
tt_3v3_27 --samples 40` at commit 9d8b12f (5111 CPU seconds), gave:

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| `q_zero_fc` | -0.66 | 2.68 | -8.70 | +7.38 |
| `dz_lead_ratio` | 0.874 | 0.552 | -0.78 | 2.53 |
| `dz_lag_ratio` | 1.159 | 0.536 | -0.45 | 2.77 |
| `q_2ns_fc` | 184.3 | 7.0 | 163.3 | 205.3 |

Q(0) is 2.7 fC at one sigma, far outside the 1 fC budget, and the dead-zone ratios leave
0.7 to 1.3 in about a third of the samples. The cause was found with a scratch deck that
repeats the transfer testbench's zero-phase cycle (`ref` and `fb` together at 50 MHz,
400 ns, Q(0) from the last whole cycle) on the netlists and seeds of the 40 samples. It
gives the same sigma of Q(0) (2.68 fC, mean -0.80 fC) in 15 CPU seconds a sample.

- The dump node is not held at V(out). Its offset at zero phase error has a sigma of
  10.2 mV over the 40 samples, and sample 12 (Q(0) of -5.68 fC in the testbench) sits
  21 mV below `out`.
- The dump buffer's own mismatch is not the source. With the mismatch of the ten buffer
  devices and XKN/XKP switched off (`mm_ok=0`, which keeps every other draw), sample 12
  still gives -5.87 fC and 21.4 mV.
- The source is the difference of the main up and down currents, which the buffer must
  absorb between pulses. A 1 uA test current into the dump node of the design without
  mismatch moves it by 5.63 mV, so the buffer's output conductance is 0.18 mS, and the
  1.8 uA sigma of that difference gives the 10 mV.
- An ideal conductance of 1.3 mS from the dump node to a copy of V(out), added in the
  scratch deck, cut the dump offset to 1.2 mV sigma and Q(0) to 1.11 fC sigma
  (-2.55 to +1.81 fC over the 40 samples). What remains is mostly the up and down
  current mismatch during the reset pulse itself, about 1.8 uA times 0.41 ns, or 0.7 fC
  at one sigma, with the switches' charge mismatch.

A Q(0) within 1 fC at 3 sigma is therefore out of reach with a current mismatch of a few
percent and a reset pulse of 300 ps or more, whatever the buffer does. The buffer
should reach an output conductance of about 1.3 mS, seven times today's, which would
bring Q(0) to about 3.3 fC at 3 sigma. The present buffer's followers take their
conductance from the gm of their dump-side devices. Seven times that gm at the same
gm/Id is seven times the tail current, about 200 uA more supply current, and even in
weak inversion (four times the width) it is about 100 uA more. Both fail the 350 uA of
`supply_current`, whose worst figure is 303 uA. Their gate area would grow from 168 to
about 600 um2. A two-stage buffer, a five-transistor stage driving a common-source output
device with the dump node's 2 pF of XKN/XKP as its dominant pole, reaches several mS with
one more branch of about 15 uA and about 50 um2 of gate. These last figures are hand
estimates, not simulations. The pump keeps its buffer in this issue, and the miss is
listed in the design review as case P4.

## Review cases at schematic level

| Case | Condition | Result | Run |
|---|---|---|---|
| R1, offset charge | Q(0) at all 45 corners | -0.27 to +0.46 fC, see below | `make characterise`, commit e43966f |
| R2, supply current | worst of the 45 corners | 319.4 uA at ff, 3.6 V, -40 C against 350 | `make characterise`, commit e43966f |
| R3, start-up | least Iup from 0 to 0.4 V | 60.5 uA (ff, 3.0 V, -40 C) or more | `make characterise`, commit e43966f |
| R4, replica accuracy | V(rep) - V(out) at 2.9 V and vdd = 3.0 V | -3.00 mV (ss, 125 C) to -0.60 mV (ff, -40 C) | `make characterise`, commit e43966f |
| R5, held state | UP and DN levels in `static` | every held flag within 5 mV of its rail, every idle one below 2.5 mV | `make characterise`, commit e43966f |

Offset charge Q(0) in fC at every corner (`make characterise`, commit e43966f):

| Process | 3.0 V -40 C | 3.0 V 27 C | 3.0 V 125 C | 3.3 V -40 C | 3.3 V 27 C | 3.3 V 125 C | 3.6 V -40 C | 3.6 V 27 C | 3.6 V 125 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.04 | +0.02 | +0.09 | -0.12 | +0.06 | +0.22 | -0.04 | +0.12 | +0.31 |
| ss | +0.00 | +0.04 | -0.04 | -0.03 | +0.12 | +0.14 | -0.02 | +0.19 | +0.34 |
| ff | -0.03 | +0.15 | +0.30 | -0.17 | +0.11 | +0.32 | -0.03 | +0.15 | +0.46 |
| sf | +0.13 | +0.17 | +0.19 | +0.06 | +0.15 | +0.31 | +0.00 | +0.26 | +0.41 |
| fs | -0.24 | -0.00 | +0.02 | -0.27 | -0.04 | +0.15 | -0.13 | +0.02 | +0.26 |

From -40 to 125 C, Q(0) rises by 0.35 to 0.49 fC at 3.6 V, by 0.17 to 0.49 fC at
3.3 V and by 0.33 fC or less at 3.0 V.

## Replica loop stability

The replica loop is measured by `benches/replica_loop.tcl` (see the README), which breaks
it at the gates of XAN1 and XAP1 and holds `out` at 0.4, 1.65 and 2.9 V. The margin is
least at 1.65 V at every corner, where the NMOS pair carries the loop. At 0.4 V only
the PMOS pair is active and the loop crosses unity at 3 to 8 MHz with 59 degrees or
more.

Phase margin and unity-gain frequency at the five corners of the specification, with
`signoff sim signoff/cp_pfd.toml replica_loop --schematic --samples 0` at commit 194edf7:

| Corner | PM at 0.4 V (deg) | PM at 1.65 V (deg) | PM at 2.9 V (deg) | UGF at the least PM (MHz) |
|---|---|---|---|---|
| tt_3v3_27 | 79.7 | 24.5 | 34.8 | 32.2 |
| ss_3v0_125 | 73.2 | 32.9 | 69.4 | 23.7 |
| ff_3v6_m40 | 78.4 | 17.2 | 24.1 | 39.1 |
| sf_3v0_m40 | 82.0 | 18.3 | 59.4 | 39.6 |
| fs_3v6_125 | 59.0 | 27.8 | 31.1 | 23.9 |

Over the 45 corners of `signoff sim signoff/cp_pfd_pvt.toml replica_loop --schematic
--samples 0` at the same commit, the margin runs from 16.1 degrees (ff, 3.6 V, -40 C, at
41.0 MHz) to 29.4 degrees (sf, 3.0 V, 125 C). Review case P2 estimated about 24 degrees
at ff, 3.6 V, -40 C with a nodal model, and the bench finds 17.2 with the corner's
low resistor and capacitor values and 16.1 with typical ones.

The reduction was checked on a second simulation. A two-pole gm-C loop broken between
two finite impedances (tests/cases/measure/loop_gmc.sp) gives a loop gain within 2 ppm in
magnitude and 1e-5 degrees in phase of its hand-derived return ratio at every point, and
the same crossing (153 MHz) and margin (42.3 degrees), in test measure-23.1 of
`tclsh tests/all.tcl` at commit 2577b2e.

### Compensation for 45 degrees

XRZ alone cannot reach 45 degrees, and neither can XCC alone. In the bench's deck at
ff_3v6_m40 with only those two lines changed (commit 194edf7), XRZ from 6 to 19 um with
XCC at 26 um gave at most 24.5 degrees (15 um), and XCC up to 44 um with XRZ at 19 um
gave at most 30.6 degrees. The cold ff corners want a shorter XRZ and the 125 C corners
a longer one, so XCC sets how much room there is between them. The table gives the
candidates that ran at every corner, with `signoff sim signoff/cp_pfd.toml replica_loop
--schematic --samples 0` and the same on signoff/cp_pfd_pvt.toml, at commit 194edf7 with
the two devices changed as in the row. XCC was tried in steps of 1 um on its side.

| XRZ length (um) | XCC side (um) | Least PM, 5 corners (deg) | Corner | UGF (MHz) | Least PM, 45 corners (deg) | Corner | UGF (MHz) |
|---|---|---|---|---|---|---|---|
| 19 | 26 | 17.2 | ff_3v6_m40 | 39.1 | 16.1 | ff_3v6_m40 | 41.0 |
| 13 | 32 | 38.8 | fs_3v6_125 | 16.4 | 38.8 | fs_3v6_125 | 16.4 |
| 14.5 | 33 | 43.8 | ff_3v6_m40 | 28.2 | 45.7 | fs_3v6_125 | 16.5 |
| 14.5 | 34 | 46.8 | ff_3v6_m40 | 27.5 | 48.5 | fs_3v6_125 | 15.9 |

At 33 um the specification's ff corner, with its low resistor and capacitor values,
misses, and with XCC at 33 um a length of 14 um gives 44.5 degrees at fs_3v6_125 and
15 um gives 44.9 degrees at ff_3v6_m40 (in the bench's deck, edited as above). The pump therefore takes XRZ at 14.5 um
(7.5 kohm at tt, 6.7 kohm at ff with low resistance) and XCC at 34 x 34 um (1.74 pF at
tt). The margin then runs from 46.8 to 56.7 degrees at the five corners and from 48.5 to
53.8 degrees over the 45. The loop is slower for it: the crossing at 0.4 V falls from
2.8 to 8.9 MHz to 1.6 to 5.6 MHz over the 45 corners, and at 1.65 V, where the margin
is least, from 23 to 41 MHz to 15 to 30 MHz. The other rows at these sizes are in
Results over the 45 corners.

XCV was then grown from 17 to 19 um to lift Q(0) at the cold fs corners (section
Results over the 45 corners). At 19 um the least margin over the 46 corners of
`signoff sim signoff/cp_pfd_pvt.toml replica_loop --schematic --samples 0` at commit
a2a237f is 46.7 degrees, at ss_3v6_125 (354 CPU seconds). At the CI ff corner, with
rppd and cap_cmim low, it is 45.5 degrees. XCC and XCV take 1517 um2 of cap_cmim,
against the 1076 um2 of the area budget.

XCC is wider than the 30 um side that the kit's generator draws, so the layout must
split it into two units of about 24 x 24 um. The 45-corner run with XCC written as one
24 um instance with m=2 (the same command and commit as the table) stayed within 0.11
degrees of the single device at 44 corners, but gave 42.8 degrees at ff_3v3_m40. In the
bench's deck at that corner, two separate 24 um instances give 49.2 degrees and the
single device 49.3, so the split must be written as two instances.

### Hand estimate

At ff_3v6_m40 and Vout = 1.65 V the operating point gives gm = 250 uS for XAN1, 23.5 uS
for XAP1 and 313 uS for XPR, and XCC is 0.917 pF. As a two-stage Miller loop, the
first stage's transconductance over XCC puts the unity-gain frequency at 47.5 MHz. The
bench's loop gain times frequency is 46.5 MHz from 1 to 10 MHz, within 2 % of that, but
its crossing is at 39.1 MHz, 18 % lower. At tt_3v3_27, 236 uS over 1.018 pF gives
37.0 MHz, against 36.4 MHz in the bench's mid-band and a crossing at 32.2 MHz (13 %
lower). The model therefore gives the mid-band gain closely and the crossing to within
about 20 %. It does not give the margin. The second pole at `vgp` and `rep` lies near
23 MHz at ff (gm of XPR against 0.96 pF at `vgp` and 0.6 pF at `rep`, mostly the gates
of XAN1 and XAP1), and XRZ (8.75 kohm at ff) places its zero at 31 MHz, where the pole
of XRZ with the 0.6 pF at `rep` cancels it. The operating points come from ngspice
`op` runs on the deck and netlist that the five-corner run above wrote.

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
| Make before break | `dn`/`dnb` cross high, dummy switches, dump buffer tails doubled, longer reset | every row met at the five corners |
| Dead-zone margin | `dn`/`dnb` pull-downs 0.6 um, `predrive_up` pull-down 0.75 um, reset pull-up L 1.0 um, down dummy halved; clamp level from a resistor | dead-zone ratios 0.909 to 1.100 and Q(0) within 0.5 fC at all 45 corners (see Dead-zone margin) |

The ff dead-zone miss came from the NMOS steering pair: with `dn` and `dnb` crossing at
mid-supply both switches were briefly off, the sink's drain node discharged, and the
charge came back from `out` on the next edge. Making the NMOS pair overlap removed it.
Making the PMOS pair overlap as well did not improve the ratios.

## PFD layout

The PFD is laid out as cell `pfd`, drawn by tcl/build_rows.tcl from cells/pfd.spice and
the row table cells/pfd_layout.tcl (README, section Device rows). PMOS devices sit in one
row over an ntap rail and NMOS devices in one row over a ptap rail, and the channel
between them is split into five bands: up drivers, up flip-flop, reset, down flip-flop
and down drivers. The down half is the mirror image of the up half, so that both
outputs see the same wiring. `ref`, `up` and `upb` leave by the left side, `fb`, `dn`
and `dnb` by the right side, each pair on neighbouring tracks, and `vdd` and `vss` run
on Metal4 straps. The cell is DRC and LVS clean in `signoff run signoff/cp_pfd.toml`.

| Figure | Value |
|---|---|
| Size | 42.88 x 15.00 um |
| Area (GDS bounding box) | 649.6 um2 |
| Gate area, W times L of 55 devices | 33.97 um2 |
| Layout factor | 19.1 |
| Wiring capacitance | 107.0 fF |
| Channel levels | 11, for 31 nets |

The area, wiring and levels come from `signoff run signoff/cp_pfd.toml --only
drc,lvs,pex` and the build log at commit 88ec710. The area is within the 900 um2 that
the plan's area budget gives the PFD. `signoff extract signoff/cp_pfd.toml pfd` took
2.6 CPU seconds.

### Timing on the schematic and after extraction

The testbench benches/pfd.sp drives `ref` and `fb` together at 50 MHz with 100 ps edges
and loads the outputs with the gates of the pump's steering switches, fed with 100 uA as
in the pump. It prints the reset pulse (the time both `up` and `dn` are above
mid-supply), the largest time between the mid-supply crossings of `up` and `upb` and of
`dn` and `dnb` on one edge, and the delay from the `ref` edge to the `upb` edge. The
table comes from `signoff sim signoff/cp_pfd.toml pfd` (extracted) and the same with
`--schematic`, at commit 88ec710. All figures are in ps.

| Figure | Limit | View | tt 3.3 V 27 C | ss 3.0 V 125 C | ff 3.6 V -40 C | sf 3.0 V -40 C | fs 3.6 V 125 C |
|---|---|---|---|---|---|---|---|
| `reset_ps` | 300 to 1000 | schematic | 410.2 | 591.3 | 313.3 | 383.1 | 475.3 |
| | | extracted | 625.1 | 921.6 | 465.3 | 584.3 | 722.3 |
| `skew_up_ps` | at most 200 | schematic | 40.0 | 79.9 | 20.3 | 43.5 | 41.1 |
| | | extracted | 21.8 | 58.0 | 13.9 | 21.7 | 23.5 |
| `skew_dn_ps` | at most 200 | schematic | 109.6 | 146.1 | 91.2 | 91.8 | 137.5 |
| | | extracted | 131.8 | 172.5 | 111.5 | 114.6 | 163.2 |
| `delay_ps` | | schematic | 424.0 | 621.7 | 317.5 | 404.5 | 480.3 |
| | | extracted | 606.0 | 906.9 | 444.6 | 578.3 | 686.4 |

The commit after d14a004 dropped a tie-break from the track order, which reordered a
few tracks of the PFD. Run the same way, it moved the extracted reset pulse by 1.2 ps at
most, the skews by 0.4 ps, the delay by up to 13.9 ps (920.8 ps at ss) and the wiring
to 107.5 fF.

The limits are rows of the project's own in signoff/cp_pfd.toml, judged on the extracted
cell in every CI run. The pump's steered currents need 36 to 92 ps to reach 90 uA
(section Source-side switching), and the reset pulse is the shortest pulse they get. It
must hold a pair's switching skew, at most 200 ps, and the 92 ps of settling, so it must
last 300 ps or more. A reset pulse of 1 ns lets a 0.5 % up/down mismatch, the design
target of the plan's charge budget, add 0.5 fC to Q(0), half its budget. The `dn` pair
crosses high on purpose, so its skew is the larger one. The `up` skew is smaller after
extraction than on the schematic at every corner, which was not traced further.

A second simulation at tt_3v3_27, benches/pfd_check.sp run with ngspice alone on the
netlist that `signoff extract` writes (gear integration, 1 ps steps and ngspice's own
crossing search), gave a reset pulse of 624.4 ps, skews of 20.9 and 130.8 ps and a delay
of 605.3 ps, against 625.1, 21.8, 131.8 and 606.0 ps from the testbench. The same deck on
cells/pfd.spice gave 408.8 ps against 410.2 ps. The testbench keeps its time step at
20 ps, because at 50 ps its skews and delay moved by 8 to 13 ps against the 1 ps run.
Each corner of the testbench took 7.1 to 10.3 CPU seconds through `signoff sim`, and the
check deck 35 CPU seconds.

### Why the PFD changed

The first layout put all 31 nets in one channel and gave every internal node 10 to 19 fF
of wiring. The reset delay was then a narrow, long pull-up (0.4/1 um) on `rst`, and the
extracted pulse grew four times. Removing the wiring capacitance of one net at a time
from the extracted netlist of the second attempt (tt, not committed) showed where it
went. The slow rise of `rst` let the wiring of `rst` and of the arm nodes each add about
280 ps, and with no wiring at all the pulse was 383 ps. The PFD was therefore changed in
its layout and on the schematic, and each step was checked with the block's transfer
testbench on the schematic at the five corners.

| Attempt | Change | Reset, schematic (ps) | Reset, extracted (ps) | Block on the schematic |
|---|---|---|---|---|
| 1 | First layout, one channel of 31 levels (commit 84eba68) | 366 to 806 | 1289 to 3171 | unchanged |
| 2 | Five bands, 11 levels, 102 fF of wiring | 366 to 806 | 758 to 1819 | unchanged |
| 3 | Pull-up on `rst` 1/0.4 um, no delay element | 203 to 375 | 397 to 833 | `dead_zone_lag` 1.34 at ff, 1.41 at fs, 3.0 V, -40 C |
| 4 | Gate capacitor 2/2.5 um on `rstb`, pull-up 2/0.4 um, `nq` 1.2 um | 323 to 619 | 499 to 1013 | ratios 0.98 to 1.11 |
| 5 | `pq` and `nq` 2.4 um, gate capacitor 2/2.3 um (commit 88ec710) | 313 to 591 | 465 to 922 | ratios 0.96 to 1.11 |

Attempts 2 to 4 were run on the working tree after commit 84eba68 and were not
committed. Attempt 3 shows that the block's lag ratio needs the reset pulse near its
old length on the schematic. A sweep of the pull-up alone, from 0.4/0.4 to 1/1 um, gave
a lag ratio at ff, 3.6 V, -40 C of 1.065 with a 366 ps pulse, 1.11 at 287 ps, 1.22 at
235 ps and 1.31 at 211 ps (a transfer testbench cut to the phases of 0 and +/-50 and
+/-250 ps, in scratch copies of the working tree after commit 84eba68, within 0.016 of
the full testbench where both were run). The delay therefore moved to a node whose own
capacitor outweighs its wiring. The wider state inverter of attempt 5 drives `state_up` and `state_dn`,
which cross to the reset gates. Edited into the extracted netlist of attempt 4, it took
50 ps off the pulse at ss.

With attempt 5, `signoff sim signoff/cp_pfd.toml transfer --schematic --samples 0` at
commit 88ec710 gave, at the five corners and at 3.0 V and -40 C on ff and fs:

| Figure | tt 3.3 V 27 C | ss 3.0 V 125 C | ff 3.6 V -40 C | sf 3.0 V -40 C | fs 3.6 V 125 C | ff 3.0 V -40 C | fs 3.0 V -40 C |
|---|---|---|---|---|---|---|---|
| `inl_pct` | 0.54 | 0.48 | 0.59 | 0.43 | 0.91 | 0.39 | 0.41 |
| `dz_lead_ratio` | 1.010 | 0.998 | 0.964 | 1.054 | 1.018 | 1.013 | 0.968 |
| `dz_lag_ratio` | 1.053 | 1.009 | 1.114 | 1.013 | 1.003 | 1.093 | 1.099 |
| `supply_ua` | 311.1 | 296.2 | 329.1 | 306.5 | 315.3 | 309.7 | 305.3 |
| `q_zero_fc` | -0.03 | -0.02 | -0.19 | +0.07 | +0.07 | -0.19 | -0.36 |
| `q_2ns_fc` | 190.9 | 191.0 | 190.8 | 196.3 | 186.1 | 195.5 | 195.5 |

Every ratio stays within 0.85 to 1.15. The wider devices raise the supply current at
ff, 3.6 V, -40 C from 319.4 to 329.1 uA. That run took 1012 CPU seconds.

### The block with the extracted PFD

The block's testbenches still run on the schematic PFD. To see what the layout will do
to them, the block's netlist was run with the PFD's subcircuit replaced by the netlist
that `signoff extract signoff/cp_pfd.toml pfd` writes, through `signoff sim` of a scratch
configuration with the transfer testbench (`--schematic --samples 0`, at commit
59c167f, not committed). The pump stayed a schematic.

| Figure | tt 3.3 V 27 C | ss 3.0 V 125 C | ff 3.6 V -40 C | sf 3.0 V -40 C | fs 3.6 V 125 C | fs 3.3 V -40 C | ff 3.0 V -40 C | fs 3.0 V -40 C |
|---|---|---|---|---|---|---|---|---|
| `dz_lead_ratio` | 1.220 | 1.808 | 0.794 | 1.356 | 1.241 | 1.036 | 1.075 | 1.304 |
| `dz_lag_ratio` | 0.816 | 0.214 | 1.267 | 0.722 | 0.739 | 0.997 | 1.004 | 0.765 |
| `q_zero_fc` | +1.05 | +4.00 | -1.14 | +1.63 | +1.27 | +0.18 | +0.17 | +1.41 |
| `supply_ua` | 333.0 | 316.1 | 353.0 | 325.8 | 340.0 | 337.1 | 329.0 | 325.0 |
| `inl_pct` | 0.65 | 0.63 | 0.71 | 0.32 | 0.98 | 0.54 | 0.33 | 0.33 |

The extracted PFD moves Q(0) by up to 4 fC. The likely cause, not traced further, is
that its wiring delays the `up` and `dn` paths by different amounts, since 10 ps of
difference is 1 fC at 100 uA. The dead-zone ratios leave the specification's 0.7 to 1.3
at two of the five CI corners (ss, 3.0 V, 125 C and sf, 3.0 V, -40 C) and at fs, 3.0 V,
-40 C, and the supply current reaches 353 uA at ff, 3.6 V, -40 C, against 350 uA. The
PFD's own rows hold, but with the extracted PFD the block misses `dead_zone_lead` and
`dead_zone_lag`, and with the pump of that run (commit 59c167f) it also misses
`supply_current`. The output drivers must be balanced again against the extracted PFD,
which belongs to the pump and block steps, since they will simulate the extracted PFD in
any case.

## Open points

- The mismatch stretch rows miss at all three corners sampled, by 0.05 % at tt, 3.3 V,
  27 C, 0.71 % at tt, 3.0 V, -40 C and 0.64 % at ss, 3.0 V, 125 C, after six recorded
  attempts (see Where the mismatch comes from).
- Q(0) under mismatch has a sigma of 2.7 fC, against a budget of 1 fC at 3 sigma,
  because the dump buffer holds the dump node with only 0.18 mS (section Offset charge
  under mismatch). The dead-zone ratios at the corners do not show it, since the
  specification samples only the static mismatch.
- The replica amplifier has 52 to 66 dB of gain, short of the 70 dB target of the
  architecture's headroom table, and its systematic offset is 1.2 to 1.5 mV at the
  3.6 V corners against the 1 mV target of review case R4. Both figures come from
  open-loop probes of the amplifier in scratch decks during the loop work, which are not
  committed. The static rows hold anyway, because the wide up device keeps `vgp` at
  1.7 V or more at 2.9 V.
- Q(0) rises with temperature, by up to 0.5 fC from -40 to 125 C at commit e43966f, and
  none of the attempts removed that slope.
- The transfer reduction refuses a waveform in which ngspice wrote one time point twice.
  That happened at 2 ps and 20 ps steps, never at the bench's 50 ps, but an extracted
  netlist could trigger it.
- The compensation and hold capacitors take about 1517 um2 of cap_cmim after the
  compensation change, against 1076 um2 in the area budget of the architecture.
- The PFD's 107 fF of wiring, charged once in each 20 ns cycle, adds about 18 uA at
  3.3 V to the supply current, against 47.3 uA of margin at ff, 3.6 V, -40 C on the
  schematic at commit a2a237f. With the extracted PFD in the block, Q(0) moved by up to
  4 fC and the dead-zone rows fail at ss, 3.0 V, 125 C, and with the pump of that run
  (commit 59c167f) the supply current reached 353 uA there (section The block with the
  extracted PFD). The output drivers must be balanced again against the extracted PFD
  before the block is laid out. Whether the weak hold of the dump node (section Offset
  charge under mismatch) takes part in that shift was not checked.
- The lag ratio reaches 1.135 at fs, 3.3 V, -40 C on the schematic, 0.015 inside the
  0.85 to 1.15 that the plan keeps for the layout (Results over the 45 corners).
- The replica loop keeps 45.5 degrees of margin at the CI ff corner, with rppd and
  cap_cmim low, 0.5 degrees above its row. The extracted layout will add capacitance at
  `rep` and `vgp`.

## Simulation cost

User CPU seconds per corner, one ngspice run per corner through a scratch copy of the
signoff deck, on the netlist of commit e43966f, while four such runs shared 8 cores.

| Testbench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `static` (UP and DN runs) | 18.6 | 19.9 | 19.4 | 20.5 | 17.3 |
| `transfer` | 68.1 | 71.7 | 76.2 | 76.8 | 77.2 |
| `charge` (two copies of the block) | 33.3 | 31.2 | 37.0 | 33.6 | 33.7 |

The `replica_loop` bench took 7.5 CPU seconds per corner over the five corners and
7.7 over the 45, measured with /usr/bin/time around `signoff sim ... -j 3` at commit
194edf7 while other simulations shared the machine.

The two `transfer` rows at 3.0 V and -40 C add 139 CPU seconds to every CI run (70.8 s
on ff and 67.9 s on fs, measured the same way). On the same machine at the same load,
`transfer` at `reltol=1e-4` took 10 to 25 % more CPU time than at the default (see
Accuracy of the transfer bench). `.ci/run` on a clean clone at commit 32a4736 took 43
CPU minutes and 7 minutes of wall time on 8 otherwise idle cores, and 38 CPU minutes and
6 minutes 15 s at commit 35bd466. `make characterise` took 122 CPU minutes and 21 minutes
of wall time at commit e43966f, against 113 CPU minutes at commit d1ef8a5. At commit
35bd466, whose cells and benches differ from e43966f only in comments, it took 107 CPU
minutes and 13 minutes 47 s on 8 otherwise idle cores, and gave the same worst figure,
corner and Q(0) range for every row as the table of that time.

At commit a2a237f `make characterise` took 275 CPU minutes and 34 minutes 45 s on 8
cores. It now runs 46 corners, the static samples at two corners and the transfer
samples at one. The 40 transfer samples alone took 5111 CPU seconds in a `signoff sim`
run at commit 9d8b12f, and 40 static samples at ss, 3.0 V, 125 C took 1432 CPU seconds.
After the mend, one corner of `static` took 41.3 CPU seconds at ff, 3.0 V, -40 C
(37.4 before), and benches/static_check.sp took 36.3 CPU seconds. The replica loop
bench took 354 CPU seconds for 46 corners at commit a2a237f. `.ci/run` on a clean
clone at commit ebac236, held to six cores with `taskset`, took 4193 CPU seconds
(70 CPU minutes) and 15 minutes 32 s, with the 40 samples at ss, 3.0 V, 125 C no
longer in it.
