Design review
=============

The plan in the lubra-tiles architecture was checked before any design work began,
by reviewers who had only the requirements and the plan, each looking for one kind
of failure (normal operation, limits and mode changes, budgets). The table gives
every finding with the change it caused and the test or run that covers it in the
present state of the project. The figures come from the reviewers' own ngspice
probes with the SG13G2 hv models. The probes behind R6 and R9 were run a second time
before their fix was adopted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - A pump with drain switches at tt, 1.65 V and a 300 ps reset overlap leaves
       -15 to -89 fC of offset charge per cycle (three probes). A +50 ps error then
       gives -10 to -84 fC where +3.5 to +6.5 fC is needed. The first plan held
       charge sharing to 0.3 fC with no mechanism that could achieve it.
     - high
     - Both currents are steered into a dump node that a unity-gain buffer holds at
       Vout. A probe of this gave +0.15 fC at zero error and +5.18 and -4.85 fC at
       +50 and -50 ps. Source switching is simulated beside steering before the
       topology is frozen (the architecture, section The charge pump and PFD).
     - Covered on the schematic. ``transfer`` prints ``q_zero_fc`` in every run of
       ``signoff run signoff/cp_pfd.toml`` (``make test``), and ``make
       characterise`` at commit e43966f gave Q(0) from -0.27 to +0.46 fC at all 45
       corners, with the transfer bench at ``reltol=1e-4``. Steering was frozen
       after source switching was simulated beside it (the charge pump study,
       section Source-side switching).
   * - R2
     - Steering adds 100 uA (not 200). The PFD with its drivers draws about 100 uA
       at ff, -40 C, 3.6 V, and two drivers alone measured 28 uA. The first budget
       with steering added came to about 380 uA against the 350 uA limit.
     - medium
     - The replica is scaled 1:4 and the dump buffer takes 20 uA. The budget was
       rebuilt at 295 uA with 100 uA for the PFD line.
     - ``supply_ua`` of ``transfer`` in ``signoff run signoff/cp_pfd.toml``, and
       in ``make characterise``: 319.4 uA at ff, -40 C, 3.6 V, the worst of the 45
       corners on the schematic (commit e43966f).
   * - R3
     - With Vout near 0 V (a discharged filter, or ``ref`` stopped), the replica
       down current falls to zero and the replica loop matches the up current to
       it. A probe with -5 mV of offset gave 15 pA, so the PLL never starts.
     - high
     - The amplifier reference is clamped to the larger of Vout and about 0.45 V.
       A new binding row ``startup_current`` asks for at least 50 uA of up current
       from 0 to 0.4 V.
     - ``static`` ramps ``out`` from 0 V and prints ``iup_floor_ua`` in every run
       of ``signoff run signoff/cp_pfd.toml``: 60.5 uA or more at all 45 corners
       on the schematic (``make characterise``, commit e43966f). The clamp level
       ``vcl`` is set by about 2.6 uA into 75 kohm of rppd and lies at 0.19 to 0.22 V
       rather than 0.45 V, and it still holds the row. The loop start-up from 0 V
       and after ``ref`` stops for 2 us is not built yet (no loop bench).
   * - R4
     - At vdd = 3.0 V and Vout = 2.9 V the up path is in triode, and each mV of
       replica error turns into about 1 % of mismatch. With 60 dB of amplifier gain
       the output swing alone costs 1.2 %.
     - medium
     - The amplifier must have at least 70 dB of gain down to a 0.3 V output, at
       most 1 mV of offset (3 sigma) at a 2.9 V common mode, and input devices of
       at least 100 um2 each.
     - ``static`` prints ``replica_error_mv``. ``signoff sim signoff/cp_pfd.toml
       static --schematic --samples 0 --at vdd=3.0`` at commit 38c0d58 gave
       -3.28 mV at ss 125 C and -0.50 mV at ff -40 C, ramp lag included. The
       amplifier's gain (52 to 66 dB) and its 1.2 to 1.5 mV offset at the 3.6 V
       corners miss this row's targets, while the mismatch rows hold. The 40-sample
       ``mismatch_mc`` run at tt misses its stretch row (8.6 % against 6 %).
   * - R5
     - Run as a DC sweep, ``static`` can settle with UP = 0 where UP should be held
       on, because the PFD flip-flops have two DC solutions. The bench then reads
       100 % mismatch.
     - medium
     - ``static`` is a transient. One ``ref`` (or ``fb``) edge sets the state, and
       then ``out`` ramps slowly.
     - ``static`` prints ``up_held_v``, ``dn_held_v``, ``up_idle_v`` and
       ``dn_idle_v``, and its post script fails the run unless the held flag is
       above 95 % of vdd and the idle one below 5 % (``tests/bench_post.test``).
       A common edge on ``ref`` and ``fb`` clears the PFD before the held edge.
   * - R6
     - The flat xschem export (``-f``) of a parametrised wrapper writes no
       ``.subckt`` line, and with ``lvs_netlist`` set it leaves ``m=M`` in the
       netlist.
     - medium
     - Export hierarchically with ``set top_is_subckt 1``. The second probe showed
       that signoff's LVS evaluates hierarchical parameters. W=3u in the
       subcircuit call against a 2 um layout device failed, and the message named
       both sizes.
     - The schematic export in ``tcl/schematic.tcl`` is always hierarchical with
       ``set top_is_subckt 1`` and never uses ``-f``. It refuses a netlist without
       its ``.subckt CELL`` line (``tests/schematic.test``). ``make test`` runs
       ``signoff run signoff/primitives.toml``, which includes the LVS of every
       case. Note that netgen takes the values of a hierarchical call only when
       the subcircuit's default parameters are quoted (``W='10'``), so the mirror
       schematics under ``cells/`` quote them. A probe also showed that netgen does
       not compare the finger count (``ng``) of two devices of equal total width.
   * - R7
     - A ring rule of "closed and tied" is met trivially once the ring is removed.
       A rule that every ring must enclose every device fails any cell with both
       ring kinds. cap_cmim had no port to tie its ring to.
     - medium
     - The checker reads the case dict and requires the rings it asks for. Each
       device must be enclosed by a ring of its own kind. Every primitive has a
       ``body`` port.
     - Built for the mirror and the guard ring. The checker reads the dict and
       fails a dict that asks for a ring when the layout has no closed ring of
       that kind, and it requires each device to sit inside a ring of its own
       kind tied to ``body``. The fault ``guard_ring_removed`` of
       ``signoff/primitives.toml`` removes the ring of ``mirror_n_1to4`` in a copy,
       and ``make check-layout`` fails it in every CI run. The unit tests in
       tests/check.test pass a ``ring none`` dict on a layout without a ring, and
       fail a ring with a gap of one tap, a ring tied to another net, a ring of
       the other kind and a device outside the ring. The capacitor banks
       ``cap_bank5`` and ``cap_bank3`` and the resistor arrays have a ptap ring tied
       to ``body``, and ``make check-layout`` holds each cap_cmim and rppd device to
       a ptap ring around it in every CI run (tests/check_array.test for the unit
       tests).
   * - R8
     - Inputs below the kit minimum (cap_cmim 1 um, rppd 0.35 um), per-finger
       widths off the grid, and misspelt keys. Magic's generator clamps without
       complaint, and a misspelt key falls back to its default in layout and
       schematic alike, so LVS passes the wrong device.
     - medium
     - A minimum table per device, a 5 nm grid for the per-finger width, refusal
       of unknown keys and of any gencell clamp message. Nothing is written when a
       case is refused.
     - ``lubra::validate`` applies the kit minimum table, the 5 nm per-finger grid
       and the refusal of unknown keys (``tests/validate.test``). The Magic build
       refuses each bad case in ``tests/cases/refused/`` with one line and writes no
       file (``tests/build.test``). ``lubra::gencell`` treats any message that the
       kit's generator writes to stderr as a refusal (``tests/gencell.test``).
       The cap_cmim side (2.0 to 30 um) and the rppd width and length (0.5 um)
       are refused below the minimum in ``tests/validate.test``, and through the
       Magic build in ``tests/build.test`` (``cap_not_binary``,
       ``res_below_minimum`` and two other cases).
   * - R9
     - The first CI time budget rested on a 17 s DC run of one device, while a
       120-transistor transient proxy took 253 s per 100 ns.
     - high
     - The second probe traced the 253 s to ``tran 1p``, which forces a 1 ps step.
       With ``tran 50p`` the proxy took 8.7 s and its charge moved by 0.6 %.
       Benches use one transient per corner, the loop rows run at tt only
       (locked), the PVT configuration never runs in CI, and the budget is rebuilt
       from the first timed extracted run.
     - Partly. On the schematic at commit e43966f, each corner's ``static`` (UP and
       DN runs) took 17 to 21 s of CPU, ``transfer`` 68 to 77 s and ``charge`` 31
       to 37 s (the charge pump study, section Simulation cost). ``.ci/run`` on a
       clean clone took 35 CPU minutes at commit e7ec53e, and ``make characterise``
       107 CPU minutes at commit 35bd466, both on 8 cores. The extracted run that
       the budget must be rebuilt from is not built yet. ``.ci/run`` prints the
       configurations it runs.
   * - R10
     - rppd cells exported from Magic fail DRC on CntB.h1 with ``bar 1``, and their
       GDS has no EXTBlock (111/0).
     - medium
     - Draw with ``bar 0``. The build adds EXTBlock over every rppd body.
     - Built. The resistor arrays draw with ``bar 0``, and the build runs
       klayout/extblock.py on each GDS, which covers every rppd body by 0.18 um
       of EXTBlock. ``signoff run signoff/primitives.toml`` holds ``res_xrz``,
       ``res_series`` and ``res_parallel`` DRC and LVS clean in every CI run, first
       at commit 4130d2e.
   * - R11
     - If ``make test`` ran every configuration, CI would run the 45-corner PVT
       set.
     - medium
     - ``make test`` runs ``primitives`` and ``cp_pfd`` only.
     - ``make test`` runs ``signoff/primitives.toml`` and ``signoff/cp_pfd.toml``,
       and ``.ci/run`` prints the configurations it runs. ``make characterise``
       runs ``signoff/cp_pfd_pvt.toml`` and is never called by ``make test``.
   * - R12
     - The model check at +0.5 and -0.5 ns compares an ideal model with a netlist
       whose offset charge is tens of fC, so it fails on a clean copy.
     - medium
     - No separate fix, because it follows from R1. Until the pump meets the
       charge budget, this failure is a listed miss.
     - Not built yet (no Verilog-A model). R1 is now met on the schematic, so the
       model check can compare against a pump whose offset charge is within
       +/-1 fC once the model exists.

The review left the exact switch sizes, the amplifier topology and the PFD
flip-flop style to the designers.

Second review
-------------

A second reading of the plan and the specification added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - The 40 mismatch samples of ``mismatch_mc`` run only at tt, 3.3 V, where
       the up path has about 400 mV and the amplifier offset hardly shows. At
       vdd = 3.0 V and Vout = 2.9 V each mV of replica error gives about 1 % of
       mismatch, so an amplifier with 6 mV of 3-sigma offset and 4 % from the other
       devices stays inside +/-6 % at 3.3 V and reaches about 7.2 % at 3.0 V. No run
       samples mismatch at 3.0 V.
     - medium
     - The 40 samples also run at ``ss_3v0_125`` and are held to the same +/-6 %,
       at least in ``make characterise``.
     - The case holds. ``signoff sim signoff/cp_pfd.toml static --schematic
       --samples 40 --corner ss_3v0_125`` at commit 38c0d58 gave -9.6 to +10.3 %
       (mean minus and plus 3 sigma) against -6.5 to +8.6 % at tt. The stretch row
       ``mismatch_mc_3v0`` samples ss_3v0_125 in every CI run and in ``make
       characterise`` (signoff/cp_pfd.common.toml), and the pending row of
       ``mismatch_mc`` lists the miss at every corner sampled. ``make characterise``
       at commit e43966f also samples tt, 3.0 V, -40 C, the first typical corner of
       the full set, where mean plus 3 sigma reaches 11.4 %.

Review of the block-layout plan
-------------------------------

A reading of the block-layout plan, by calculation only, added the cases below. Only
the cases that the schematic work and the layout primitives built so far cover are
listed here. The others concern the extracted run, and join this table with the issues
that build them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B4
     - 1 fF from ``dn`` onto ``iref`` raises the down current by 3 to 4 % for a whole
       pulse, which moves the lag ratio by about 0.2. The schematic already used
       the whole dead-zone window at one corner, with a lag ratio of 1.305 at fs,
       3.0 V, -40 C in a 45-corner run at commit d1ef8a5.
     - high
     - Bias nets join the keep-away list of the layout, with shields. Before layout,
       the schematic holds both dead-zone ratios within 0.85 to 1.15 at all 45
       corners, and CI runs ``transfer`` at 3.0 V and -40 C on ff and fs.
     - ``make characterise`` at commit e43966f gave ratios of 0.909 to 1.100 and
       Q(0) of -0.27 to +0.46 fC at all 45 corners. Most of the 1.305 was the
       transfer bench's own error at the default ``reltol`` (the charge pump study,
       section Accuracy of the transfer bench). ``signoff/cp_pfd.toml`` runs the two
       extra ``transfer`` corners in every CI run, and two goals hold them to 0.7 to
       1.3. The keep-away rule and its shields are not built yet (no layout).
   * - B1
     - The pair had one source port, but the amplifier's folded cascodes XAC1 and
       XAC2 (sources ``fa1``, ``fa2``), XAC3 and XAC4 (``fb1``, ``fb2``) and the
       clamp pair XAK1 and XAK2 (``pc1``, ``pc2``) need two. With one source the
       fold nodes of both input pairs would be shorted, and LVS of the pump would
       fail on merged nets.
     - high
     - The generator ``pair`` takes ``sources common`` (ports ``da db ga gb s
       body``) or ``sources split`` (``da db ga gb sa sb body``). Every unit is
       drawn on its own diffusion, so unlike neighbours never share one.
     - ``pair_p_fold`` (patterned for XAC1 and XAC2, not at their size) and
       ``pair_n_min``, both split, pass DRC, LVS and extraction in ``signoff run
       signoff/primitives.toml`` and the centroid rule of ``make check-layout``.
       The fault ``pair_source_swapped`` wires one A unit of ``pair_p_fold`` to
       ``sb``, and the checker must report it.
   * - B2
     - The mirror dict had one ``l``, but the pump's sinks are 10/1 um under
       10/0.5 um cascodes, so a 27-unit sink group would be drawn at the wrong
       length in one of its two rows.
     - high
     - The mirror takes ``cascode_w``, ``cascode_l`` and ``cascode_fingers``, by
       default those of the mirror devices, in layout and schematic alike, and
       outputs ``C`` and ``D`` (ports ``iout2``, ``iout3``).
     - ``mirror_n_sink`` (2, 20 and 5 units, 10/1 under 10/0.5 um) and
       ``mirror_p_three`` (one cascode finger under two) pass DRC, LVS with device
       sizes and extraction in ``signoff run signoff/primitives.toml``, and the
       mirror bench at its five corners. The fault ``cascode_size_ignored`` draws
       the cascodes at the mirror's size and must fail LVS. The block's
       down-cascode fault still patches cells/pump.spice, because the pump has no
       layout yet.

Review of the layout checker
----------------------------

Layout faults kept outside the project were planted in the mirror generator and run
through ``make check-layout``, DRC and LVS at commit 4248c87. The checker caught 8 of
12 with the right rule. The four classes that got through are one case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - Four classes passed the checker or stopped it with an input error. A ring
       cut from the body straps but carrying a plain ``body`` label passed, because
       Magic's extraction merges nodes of equal name (LVS caught it). An ntap ring
       drawn without its n-well passed (DRC caught it with NW.e1 and LU.a). An end
       dummy with its gate on a signal net stopped the checker with "belongs to no
       letter". An end dummy moved 2 um to the right passed.
     - high
     - The ring rule takes a ring as tied only when drawn shapes join it to the
       shape that carries the ``body`` port. It requires an ntap ring wholly inside
       n-well and each enclosed PMOS device in a well that the ring lies in, and a
       ptap ring and its NMOS devices clear of n-well. A new nets rule fails a
       label name that lies on two groups of shapes that nothing drawn joins. A
       device with its gate, or its source and drain, on ``body`` counts as a dummy
       for the centroid, so the dummies rule reports a miswired end dummy, and a
       refusal inside one rule no longer hides the other rules. The dummies rule
       requires each end unit within one grid of its place on the row's pitch, and
       of the size of the row's units. The README, section Layout checker, gives
       the rules.
     - Unit tests in tests/check.test (check-3.5 to 3.35, 4.9 to 4.20, 4.30,
       4.31) on synthetic layouts, with each clean case passing beside them. The
       faults ``ring_label_tie``, ``ntap_well_removed``, ``dummy_gate_signal`` and
       ``dummy_moved`` of ``signoff/primitives.toml`` plant one of each class in
       the real generator, and ``make check-layout`` must fail each with its rule
       in every CI run. Run alone through ``signoff run signoff/primitives.toml
       --only drc,lvs`` in scratch copies of commit f0c2c87, ``ring_label_tie`` and
       ``dummy_gate_signal`` fail LVS only, ``ntap_well_removed`` fails DRC only
       (NW.e1, LU.a, LU.b, NBL.e), and ``dummy_moved`` is clean in both, so only
       the checker sees it.

Layout of the PFD
-----------------

The first layout of the PFD, simulated from its extraction, added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - L1
     - With all 31 nets in one channel, every internal node of the PFD carried 10
       to 19 fF of wiring, and the reset pulse grew from 0.37 to 0.81 ns on the
       schematic to 1.29 to 3.17 ns in the extracted cell. The delay element, a
       narrow and long pull-up on ``rst``, was itself the most sensitive node. The
       wiring also draws about 18 uA at 50 MHz from a supply margin of 21 to 31 uA.
     - high
     - The channel is split into bands, so that it is 11 levels deep instead of 31
       and carries 107 fF in all. The reset delay moved to a 2/2.3 um gate
       capacitor on ``rstb``, whose own capacitance outweighs its wiring, and the
       state inverters were widened to 2.4 um. The supply margin stays open until
       the block is simulated from its layout.
     - Three rows of ``signoff/cp_pfd.toml`` hold the extracted reset pulse to 300
       to 1000 ps and each output skew to 200 ps in every CI run. At commit
       88ec710 the extracted pulse is 465 to 922 ps, and the block's transfer
       testbench on the schematic gives dead-zone ratios of 0.96 to 1.11 at the
       five corners and at 3.0 V, -40 C on ff and fs (the charge pump study,
       section PFD layout).
   * - L2
     - The block's netlist with the extracted PFD in place of its schematic (pump
       still a schematic) gave Q(0) of -1.14 to +4.00 fC, dead-zone ratios of 0.21
       to 1.81 and a supply current of 353 uA at ff, 3.6 V, -40 C, at the five CI
       corners. The likely cause, not traced, is wiring that delays the ``up`` and
       ``dn`` paths unequally, since 10 ps of difference is 1 fC.
     - high
     - Not fixed in the PFD step. The output drivers must be balanced again against
       the extracted PFD before the block is laid out. The supply current passed
       350 uA with the pump of that run. The PFD's own rows do not see it.
     - A scratch run of the transfer testbench at commit 59c167f (the charge pump
       study, section PFD layout). The block's dead-zone rows will fail on it once
       they run on the extracted block.

Review of the fourth sizing attempt
-----------------------------------

A reading of the sizes taken from the study's fourth mismatch attempt, by calculation
and a nodal model, added the cases below. Case P1, the block's area, belongs to the
issue that draws the pump's groups and is not listed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - P2
     - The larger input pair raises the replica loop's gain above the XRZ zero, and
       the model gave about 24 degrees of phase margin at ff, 3.6 V, -40 C. No
       testbench measured it. Measured afterwards, the margin was 16.1 to 29.4
       degrees over the 45 corners.
     - high
     - XRZ shortened from 19 to 14.5 um (about 7.5 kohm) and XCC grown from 26 to
       34 um. Neither device alone reached 45 degrees. The loop is slower for it,
       and XCC and XCV, with XCV grown to 19 um for Q(0), take 1517 um2 of
       cap_cmim.
     - The testbench benches/replica_loop.tcl breaks the loop at the gates of XAN1
       and XAP1 and prints the least phase margin at Vout 0.4, 1.65 and 2.9 V. Its
       stretch row ``replica_pm`` runs at every corner of both configurations, and a
       goal holds the schematic figure to 45 degrees in every CI run. ``make
       characterise`` at commit a2a237f gave 46.7 to 52.2 degrees over the 46
       corners, and ``.ci/run`` at commit ebac236 gave 45.5 degrees at the ff corner
       of ``signoff/cp_pfd.toml``, whose rppd and cap_cmim are low (the charge pump
       study, section Results over the 45 corners).
   * - P3
     - The start-up floor was read from trapezoidal ringing at the start of the
       output ramp, while the replica loop still settled from the UP edge, and no
       corner combined ff, 3.0 V, -40 C with a low rppd.
     - medium
     - The static testbench holds ``out`` at 0 V for 1 us before the ramp and
       integrates with the Gear method. ``make characterise`` adds the corner
       ff_3v0_m40_rlow, and the rows ``startup_mc`` and ``startup_mc_3v0`` print the
       floor of the mismatch samples. XRCL was not changed.
     - At ff, 3.0 V, -40 C the floor is 97.16 uA, against 97.01 uA from
       benches/static_check.sp with a ten times smaller step (the charge pump study,
       section Start-up floor). ``make characterise`` at commit a2a237f gave a
       floor of 95.5 uA or more at the 46 corners, 96.1 uA at ff_3v0_m40_rlow, and
       89.0 and 90.0 uA as mean less 3 sigma of the samples at tt, 3.0 V, -40 C and
       ss, 3.0 V, 125 C.
   * - P4
     - The drain nodes carry any offset of the dump node into ``out`` at each reset
       pulse, and no run sampled ``transfer`` under mismatch.
     - high
     - Not fixed. The dump buffer's output conductance is 0.18 mS, so the main
       paths' current mismatch between pulses offsets the dump node by 10 mV at one
       sigma, and Q(0) reaches 2.7 fC at one sigma. An ideal 1.3 mS hold cut that to
       1.1 fC, and what remains comes from the current mismatch during the reset
       pulse, so 1 fC at 3 sigma is out of reach with a reset pulse of 300 ps or
       more. A buffer with an output stage of its own is the likely fix, and it is
       not built.
     - ``make characterise`` runs ``transfer`` on 40 samples at tt_3v3_27 with the
       stretch rows ``q_zero_mc``, ``dead_zone_lead_mc`` and ``dead_zone_lag_mc``.
       At commit a2a237f they gave Q(0) of -8.59 to +7.46 fC and dead-zone ratios
       of -0.76 to 2.74 as mean and 3 sigma, all three missed (the charge pump
       study, section Offset charge under mismatch).
