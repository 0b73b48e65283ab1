Design review
=============

The plan was reviewed before design by working concrete failing cases through it (findings DR1
to DR8), and a second reading of the plan gave case R2.1. The first cut was then reviewed
against the corners and the drawing (R3.1 to R3.4), and the plan of the drawn core against the
first cut's sizes (R4.1 to R4.5). The drawn core was reviewed next (R5, R6), and the plan of
its gm-equalized input stage before that stage was designed (S1 to S7), and the plan of the
1.2 V variant before the variant was designed (V1 to V9); the variant's first cut was reviewed
as built (R8.1 to R8.6). Each finding is covered by a bench or a run. Figures of DR1 to R2.1 are schematic figures, from
``signoff run signoff/poprail_schematic.toml`` on commit 95e84aa (the top loaded with the
extracted wiring) and from ``signoff run signoff/poprail.toml`` on commit 00ee056, before the
core had its layout (no wire loads), unless the row says otherwise; the rows of R3 to R5 name
their runs. Commit 95e84aa had the input stage without its switches, so its figures are those
of the core before the gm-equalized stage. The rows of R6 and S1 to S7 give figures of the
current core. Extracted figures come from ``signoff run signoff/poprail.toml`` and
``signoff run signoff/poprail_core.toml``, whose core is drawn by layout/poprail.tcl.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - DR1
     - At ss, 1.7 V, -40 C the class-AB loop runs out of headroom when the well of the class-AB
       PMOS sits on VDD or the N half uses regular nfet_01v8; the stack sinks leave saturation
       and Iq collapses.
     - blocking
     - Every loop device is lvt. The second P-stack diode, the class-AB PMOS and the twin PMOS
       have their wells on their sources (spice/pr_bias.spice, spice/pr_classab.spice).
     - Rows loop_headroom and loop_iq (bench headroom) at ss_1v70_m40 with VDD at 1.6, 1.7 and
       1.8 V. Least Vds - Vdsat 90.5 mV at 1.6 V (limit 50). Iq 164.8, 182.1 and 196.6 uA,
       within 30 % of 226.1 uA at tt and above the 160 uA floor. On the first design the
       same bench gave 149 uA at 1.6 V; the class-AB pair was lengthened and its density
       lowered (see doc/failures.md, "Output current low at 1.6 V").
   * - DR2
     - IBIAS opened in power-down while the bench's source still pushes: the pin flies to a
       junction and the power-down current reads false.
     - blocking
     - The reference diode stays connected in power-down; only a pass switch cuts the mirror
       gate line. The benches feed IBIAS from a PMOS mirror on a supply of its own.
     - Row ibias_pd (bench wake): v(IBIAS) in power-down 0.63 to 0.73 V over the corners.
       Row idd_pd: 0.040 uA at tt (limit 1 uA).
   * - DR3
     - Body effect cuts the overlap of the two pairs at ss, 1.7 V, -40 C, so gain, phase margin
       and offset at VDD/2 are read on a slope.
     - serious
     - The P pair's well is on its common source (spice/pr_input.spice).
     - Bench cmr at ss_1v70_m40, 10 mV steps from 0.45 V to VDD - 0.45 V, every point echoed
       with its gain and phase margin. Least gain 73.4 dB (row cmr_gain). Row cmr_pm holds the
       phase margin over the range at every corner: least 73.4 deg at ss_1v70_m40_lowrc and
       75.9 deg at ff_1v95_85.
   * - DR4
     - With the 2.5 V design's Cc of 0.2 to 0.3 CL and Rz at 1/gm, p2 falls near 1.9 GBW and
       the phase margin near 55 deg at ff, 85 C.
     - serious
     - size.py uses the full p2 expression with Cx from the tables (Cc 1.10 pF a side, 0.44 CL
       in all) and moves Rz to 2.4 times the zero-placement value, 3.0 kohm.
     - size.py prints Cx, Cc/CL, the tails and Rz. Bench rz (``make review``, loaded schematic)
       alters both resistor bodies: at ff_1v95_85 51.6 deg with Rz at 1/gm, 60.8 deg with the
       zero placed near p2 and 71.1 deg with the chosen Rz; at ss_1v70_m40_lowrc 47.3, 57.1
       and 67.4 deg (row loaded_pm, limit 60).
   * - DR5
     - Mp at its triode edge 0.15 V from the rail if its width follows the 2.5 V design.
     - serious
     - Step 4 of size.py bounds Vdsat of Mp at ss, -40 C and the top-branch headroom at ff,
       85 C. With the class-AB pair at L = 0.5 um the two bounds leave no density between them
       at 0.1 V, so the Vdsat bound is taken at 0.12 V, a departure that size.py prints.
     - Bench headroom (schematic configuration) prints Vdsat and gds of Mp and Mn at both
       ends of the range: at ss_1v70_m40 Mp Vdsat 0.109 V and 0.174 V. Row cmr_gain 73.4 dB
       (limit 60).
   * - DR6
     - Summing sources at 1.5 times one tail starve the output-side bottom cascode in the
       falling step; the two edges slew apart.
     - serious
     - Summing sources at 2 times both tails. At the plan's 1.2 and at 1.5 the cascode still
       fell to 0.07 and 0.08 uA for about 2 ns after the falling edge, when the P pair's tail
       node discharges through the pair. A wide reference pass switch (see doc/failures.md)
       brought the two slew rates together.
     - Rows slew_cascodes (bench cascodes, loaded schematic) and slew_match (bench settle)
       at every corner: least cascode current 22.8 uA at tt and 10.5 uA at
       ss_1v70_m40_lowrc (limit 5 uA); slew rates differ by 1.2 % at tt and 1.6 % at
       ss_1v70_m40_lowrc on the extracted core (limit 10 %), 5.6 % and 7.3 % on the
       schematic without wire loads.
   * - DR7
     - At ff, 1.95 V, 85 C gp sits only Vsg(Mp) below VDD, the output-side top cascode goes
       triode and the first stage loses 25 to 30 dB.
     - serious
     - Step 4 of size.py requires Vsg(Mp) at ff, 85 C to exceed the summing source's Vsd, the
       cascode's Vdsat and 50 mV, counting the class-AB device's shift of the loop. Mp is at
       L = 0.5 um (at 0.35 um the first cut gave 58 dB at ff).
     - Row top_headroom (bench headroom) at every corner: least margin 63.2 mV at ff_1v95_85
       (limit 50) on the loaded schematic. Row gain at ff_1v95_85: 84.5 dB.
   * - DR8
     - A model fed one GBW at VDD/2 misses the transistor settling by 38 % at tt, since both
       step ends sit at the edge of the two-pair window.
     - serious
     - The model (poprail/model.py) takes GBW, the second pole and the slew rate at each
       step's final common mode and models the rising and falling edges apart. GBW is read from
       the -20 dB/decade asymptote of the loop gain, because the Rz zero lifts the crossing
       (doc/failures.md, "Model faster than the transistors").
     - Bench model on the extracted core, ``signoff sim signoff/poprail.toml model --corner
       tt``: GBW 27.5, 28.7 and 29.1 MHz at 0.65, 0.90 and 1.15 V (crossings at 30.6, 32.1 and
       32.6 MHz); model 49.7 and 53.3 ns against 55.8 and 53.4 ns on the transistors, rising
       and falling (row model_settle, 10.9 %, limit 15 %).
   * - R2.1
     - The start-up row passes a buffer that stays dead after PD falls (OUT already at its
       0 V "final value") or one that never powers down, and no row held the power-down
       current.
     - serious
     - poprail/wake_post.py fails the run unless OUT lies at least 0.25 V below INP before PD
       falls and ends within 10 mV of INP. A project row holds idd_pd to 1 uA at tt.
     - tests/test_posts.py: dead, never-powered-down, half-off and leaky cases. Rows startup
       (0.31 to 0.36 us) and idd_pd (0.040 uA at tt). OUT before PD falls: 3 mV at tt and
       0.34 V at ff_1v95_85, where the lvt output PMOS leaks about 3.4 uA into the load.
   * - R3.1
     - The phase margin rides on Rz's resistor corner: 62.7 deg at ss, 1.7 V, -40 C with R and
       C low against 73.8 deg with them high, and the 40-sample mismatch row falls to 33 of 40
       there with three times the wire-load estimates.
     - serious
     - A project corner ss_1v70_m40_lowrc in signoff/poprail.toml, where every row runs, and
       the row mismatch_lowrc (38 of 40 fixed-seed samples). The spare speed goes to margin
       through size.py (departure pair_gbw, below under R4.1).
     - Rows pm and mismatch_lowrc at ss_1v70_m40_lowrc. Extracted core: 71.4 deg and 40 of 40
       (least sample 69.8 deg, sigma(Vos) 2.4 mV). Schematic without wire loads: 75.1 deg and
       40 of 40.
   * - R3.2
     - Benches that carry binding rows probe device internals (cascode currents in settle,
       vdsat and gds in cmr, the headroom bench, the Rz bench); on a flat extracted netlist
       ngspice stops and every row of those benches comes back unmeasured.
     - serious
     - Benches ac, settle, cmr, mc, iq and wake probe pins and labelled nets only. The
       cascode currents moved to bench cascodes, the Mp and Mn operating points to bench
       headroom; they and rz run in signoff/poprail_schematic.toml on the loaded schematic,
       with the same corners. No row was dropped.
     - ``signoff run signoff/poprail.toml`` on the extracted core measured every row at every
       corner, with no ngspice error; ``signoff run signoff/poprail_schematic.toml`` measures
       slew_cascodes, loop_headroom, loop_iq, top_headroom, twin_headroom and loaded_pm.
   * - R3.3
     - spice/poprail.spice held nine ideal wire-load capacitors, which fail LVS and, beside an
       extracted netlist, count the wiring twice.
     - serious
     - spice/poprail.spice holds kit devices only and is the netlist that LVS reads. The wire
       loads sit in spice/poprail_loaded.spice, which only the schematic configurations use.
     - LVS of the core in ``signoff run signoff/poprail_core.toml``: match.
   * - R3.4
     - The slew rows missed at crossings (slew_match 10.5 to 11.5 % at ss, 1.7 V with 85 C or
       low R and C; the output-side bottom cascode at 3.5 uA at sf, 1.7 V, -40 C with low R
       and C), and were held only at tt and ss_1v70_m40.
     - serious
     - Both rows are held at every corner. With the smaller pairs of R4.1 the summing sources,
       still at 2 times both tails, leave the cascodes more margin.
     - Row slew_match on the extracted core: 1.2 % at tt, 1.6 % at worst
       (ss_1v70_m40_lowrc). Row slew_cascodes on the loaded schematic: 10.5 uA at worst.
       ``make crossings`` (doc/crossings.md): least cascode current 6.9 uA at
       sf_1v70_m40_lowrc; slew_match met at seven crossings and missed at fs, 1.7 V, -40 C
       with low R and C (10.4 % on the extracted core), which stays open in signoff/pending.
   * - R4.1
     - The 40 fF a net wiring budget cannot be drawn: the generated devices and their straps
       put about 130 fF on gp, 210 fF on n1 and n2 and 110 fF on fa. With those loads the first
       cut gave 58.7 deg and 19 of 40 mismatch samples at ss_1v70_m40_lowrc.
     - blocking
     - The pairs are sized for two thirds of the GBW that places p2 (size.py prints departure
       pair_gbw), which shrinks the tails, the summing sources and the devices on n1, n2 and
       gp. The schematic rows use spice/poprail_loaded.spice, whose loads are the extracted
       core's wiring: 217 fF on gp, 142 fF on gn, 259 and 265 fF on n1 and n2, 121 fF on fa.
     - Rows pm and mismatch_lowrc on the extracted core at ss_1v70_m40_lowrc: 71.4 deg (aim 63)
       and 40 of 40. Row loaded_pm on the loaded schematic: 67.4 deg there, 71.1 deg at
       ff_1v95_85.
   * - R4.2
     - The planted Rz fault patched a netlist that no longer reaches the extracted netlist, so
       it would no longer be caught.
     - blocking
     - The Rz fault moved to signoff/poprail_schematic.toml, which simulates the loaded
       schematic, and is caught by row loaded_pm. The layout fault patches the layout script
       and rebuilds it (signoff/poprail_core.toml).
     - Faults check of both configurations: with Rz bypassed, loaded_pm falls to 56.5 deg at
       ss_1v70_m40_lowrc; with one half of MN1 strapped to INN, LVS of the rebuilt core fails.
   * - R4.3
     - Interleaving MC1/MC2 and MD1/MD2, which share only a gate, needs a dummy at every
       boundary.
     - serious
     - Only devices that share a source are interleaved (MS1/MS2, MB1/MB2, the input pairs).
       MC1/MC2 and MD1/MD2 are mirrored blocks with end dummies.
     - LVS of the core (shorted dummies dropped): match. Row mismatch_lowrc on the extracted
       core: 40 of 40.
   * - R4.4
     - Without wire loads the rows that stay on the schematic would pass what the drawn core
       misses (slew_match 8.7 % unloaded against 11.4 % with R4.1's loads on the first cut).
     - serious
     - slew_match runs in bench settle, which needs v(out) alone, so it runs on the extracted
       core. The schematic rows use the loaded top.
     - Row slew_match on the extracted core at every corner: 0.6 to 1.6 %, against 4.1 to
       7.3 % on the schematic without wire loads.
   * - R4.5
     - The top instantiates the five blocks without defining them, so the kind-analog checks
       stop on the missing subcircuits.
     - minor
     - The core's cell entry lists spice/poprail.spice and the five block files.
     - LVS in ``signoff run signoff/poprail_core.toml``: match.

Review of the one-row floorplan
-------------------------------

The core was drawn as five block cells in one row, joined on one metal4 track per net in a
channel above them, instead of the plan's four device rows across the blocks. That change was
reviewed after the drawing, by one fresh reader given only the specification and the plan, who
worked concrete cases on the core extracted from layout/poprail.tcl (scratch configurations
at ss_1v70_m40_lowrc, with capacitance only and with wire resistance, not kept in the
project). Two minor faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - R5.1
     - The four MS1/MS2 rows are 117.8 um long, over the plan's bound of about 110 um.
     - minor
     - None. The bound guards against a source-voltage gradient along the row, and the
       interdigitated rows cancel it. The block's width is set by the 50-finger bottom mirror
       row (about 116 um) in any case.
     - DC operating point with wire resistance at ss_1v70_m40: the VDD drop spans 1.93 to
       2.94 mV across the fingers, and the mean source voltages of MS1 and MS2 agree within
       10 nV.
   * - R5.2
     - Every extracted figure comes from a capacitance-only extraction, so the resistance of
       the long stubs and tracks reaches no figure of CI.
     - minor
     - None in CI: the extraction with wire resistance gives about 76,000 supply resistors,
       on which the operating point stalls unless the largest are removed. The figure is
       recorded here and for the datasheet.
     - Bench ac at ss_1v70_m40_lowrc (20 points a decade) on the core extracted with wire
       resistance, resistors above 10 kohm on VDD and VSS removed: phase margin 69.95 deg
       against 71.36 deg with capacitance only, loop gain 91.3 dB against 93.0 dB.

Checked, no fault: n1/n2 differ by 2.3 % in extracted capacitance, p1/p2 by 4.0 %, INP/INN and
the two Cc and Rz nodes by less than 0.1 %; no channel coupling from OUT, gp or gn to a bias
line or an input exceeds 0.15 fF, and the largest coupling of a fast net to a bias line is
1.08 fF (gn to vabp); without the channel's capacitance the phase margin at
ss_1v70_m40_lowrc rises by only 0.73 deg; with wire resistance the supply drops are 6.0 mV on
VSS and 2.9 mV on VDD at ss, and the systematic offset moves from 6.1 to 9.7 uV.

Review of the drawn core
------------------------

The drawn core was reviewed against a clean-clone CI run. Its netlists, layout script, benches,
model and datasheet were read, and eight simulations of the extracted core were run: steps at the ends
of the output range, the loop-gain probe at a common mode of 0.15 V, a 0.15 to 1.65 V step,
power-up with every node at zero and IBIAS arriving late. Each fault below names the run that
now covers it. Extracted figures are from ``signoff run signoff/poprail.toml`` on commit
0c1947f, loaded-schematic figures from ``signoff run signoff/poprail_schematic.toml`` on the
same commit, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - R6.1
     - Near either rail one input pair carries the loop. The low-end step (0.15 to 0.65 V and
       back) slewed at 13.0 and 8.1 V/us at ss_1v70_m40, 38 % apart, and fell in 124.6 ns.
       The slew floor (10 V/us) and the slew match were missed where no bench looked.
     - serious
     - The input stage is gm-equalized (spice/pr_input.spice): a current switch on each tail
       node hands that tail through a mirror to the other pair (doc/datasheet.md, "Input
       stage"). Before the change the ends bench gave 8.1 V/us and 35 to 39 % at every corner
       (doc/failures.md, "Slow and lopsided steps at the ends of the range").
     - Bench ends at every corner, rows ends_settle (150 ns), ends_slew (10 V/us) and
       ends_slew_match (10 %): worst edge 66.1 to 86.5 ns (100 ns stretch row met), least slew 14.5 V/us at ss_1v70_m40, rising and falling 22.3 to 31.8 % apart at the low end, listed in signoff/pending (S3). On the core before the change the same bench gave 88.4 to 124.6 ns, 8.1 V/us and 35.5 to 39.3 %.
   * - R6.2
     - The rows standing for the settling budget sampled only within 0.25 V of VDD/2, so the
       16 MHz floor could not fail where it is tightest.
     - minor
     - The model bench reads the loop at 0.4 V and VDD - 0.4 V too, and model_gbw holds all
       five levels. Where the Rz zero lifts the margin above 90 deg the model takes the loop as
       one pole (doc/failures.md, "Model bench stopped at the ends").
     - Row model_gbw at every corner: least 25.7 MHz (ss_1v70_m40, at VDD - 0.4 V), and 27.3 to 34.2 MHz at 0.4 V.
   * - R6.3
     - In power-down at ff_1v95_85 the lvt output PMOS leaks into the load and holds OUT at
       0.37 V, while the datasheet called OUT high impedance.
     - minor
     - None in the circuit. The datasheet gives the current of OUT in power-down at every
       corner with OUT held at 0.15 V and at VDD - 0.15 V.
     - Rows iout_pd_low and iout_pd_high (bench wake, recorded): 0.026 and 0.007 uA at tt with OUT at 0.15 V and at VDD - 0.15 V, below 0.0001 uA at both ss corners, 4.02 and 1.19 uA at ff_1v95_85.
   * - R6.4
     - The crossings paired slow devices with 1.7 V only. At ss, 1.95 V, 85 C with R and C
       high the top end step rises in 147.3 ns.
     - minor
     - Crossings added, circuit unchanged.
     - ``make crossings`` on 75d2c47, extracted core (doc/crossings.md): 147.3 ns.

Review of the gm-equalized stage
--------------------------------

Before the stage was designed, its plan was reviewed against the drawn core: the gm tables were
worked, and a complete handover was emulated on the loaded schematic (the tails scaled, without
the switches). Figures are from the runs named in the section above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - S1
     - With the mirror ratios of the gm tables the unity-gain frequency is 1.39 times apart
       over the range at ss_1v70_m40 and at ff_1v95_85, not the 1.05 that the tables predict:
       the Rz zero lifts the low-end crossing at ss, and the output stage loses gain near the
       rails at ff.
     - blocking
     - The two ratios are set from loop-gain runs at both ends at every corner (1:1.6 on the P
       side, 1:0.8 on the N side, sizing/size.py). The output stage bounds the high end: at
       ff_1v95_85 with OUT at VDD - 0.15 V Mp has Vdsat 0.35 V at Vsd 0.15 V, and the loop
       gain there is 65 to 67 dB against 84.5 dB at VDD/2. No ratio then meets 1.5 at tt and
       ff and 60 deg at ss_1v70_m40_lowrc together (doc/failures.md, "Ratio of the crossings
       against the high-end phase margin"), so the row is listed in signoff/pending.
     - Bench cmr at every corner, row cmr_ugf_ratio (1.5): 1.43 at ss_1v70_m40_lowrc, 1.55 at ss_1v70_m40, 1.96 at ff_1v95_85 and 2.18 at tt (15.3 against 33.3 MHz), listed in signoff/pending. On the core before the change the bench gave 2.67 at ss_1v70_m40 (commit 8c2af86).
   * - S2
     - Summing sources at 1.2 times the one-side tail let the output-side bottom cascode fall
       to zero in the falling step, because the P tail node discharges through the pair.
     - serious
     - Not met. Tail plus C dV/dt plus 5 uA asks 282 uA a source, which takes the supply past
       800 uA. The loaded schematic now carries the P tail node's 224 fF, and with it the
       drawn core before the change already fell to 0.13 uA (doc/failures.md, "Output-side
       bottom cascode off with the tail node loaded"). The sources stay at 2 times both tails
       and the row is listed in signoff/pending.
     - Bench cascodes on the mid-supply and both end steps at every corner, row
       slew_cascodes (5 uA): on the loaded schematic below 0.0001 uA at both ss corners, 0.13 uA at tt and 1.2 uA at ff_1v95_85, listed in signoff/pending.
   * - S3
     - Equalization scales both edges of an end step alike, so the slew asymmetry at the ends
       stays (24 % at the high end at ss in the emulation).
     - serious
     - The cause is the charge of the P tail node, which the falling edge dumps through MP1
       into the folding node while the rising edge must supply it from the tail
       (doc/failures.md, "Slew rates apart at the ends with the current switches"). Three
       attempts missed 10 %, and the row is listed in signoff/pending.
     - Bench ends at every corner, row ends_slew_match (10 %): 22.3 to 31.8 % at the low end and 0.1 to 12.6 % at the high end, listed in signoff/pending.
   * - S4
     - With the GBW flat the least phase margin moves to the high end, 62.6 deg at
       ss_1v70_m40_lowrc in the emulation.
     - serious
     - The N ratio is held at 1:0.8 by this margin, and the output current is kept.
     - Bench cmr at every corner, row cmr_pm (60 deg): least 64.9 deg at ss_1v70_m40_lowrc, 67.5 deg at ff_1v95_85, 72.6 deg at tt and 79.2 deg at ss_1v70_m40.
   * - S5
     - The end steps, two more model levels and the added fingers take CI for the 1.8 V core
       to 24 to 27 minutes.
     - minor
     - The mismatch rows at tt and ff_1v95_85 moved to ``make corners``. Every run of the
       extracted core spends about a CPU-minute (all cores busy) loading its 1,333 fingers, and each operating
       point several seconds more, so the benches now take fewer of both. The mismatch bench
       takes its offset from one operating point and its loop from one sweep per injection at
       25 points a decade, the common-mode bench does the same at each point, and the
       power-down output currents are operating points.
     - .ci/run on clean clones at commits 6171237, 9f50c87 and 7e2740f: 29.6, 30.3 and 27.0
       minutes on 8 cores (212, 212 and 196 CPU-minutes), against 26 minutes before the
       change. The 20 minutes are missed. The mismatch samples
       took about 55 CPU-minutes, the model bench 53 and the common-mode sweeps 36.
   * - S6
     - At ff the P handover sits near 1.55 to 1.71 V, outside a fixed 10 mV window.
     - minor
     - The cmr bench fills every 50 mV interval whose ends differ by 10 % of the crossing,
       2 deg or 3 dB with 10 mV points, so each corner's handovers get their own window.
     - Bench cmr: 16 to 20 fine points a corner, within the bench's 64, and every point echoed with its gain, margin and crossing.
   * - S7
     - Two handovers need about 0.26 to 0.30 V of overlap at -40 C, and at ss VDD/2 would sit
       inside the lower handover.
     - minor
     - The switch levels come from replicas of the tail nodes (XMRN and XMRP), so they follow
       the corner. Where VDD/2 sits against the handovers is printed by sizing/size.py.
     - DC sweep of the follower's input on the loaded schematic (sizing/size.py, step
       equalize): at ss_1v70_m40 the N tail is 90/50/10 % in its switch at 0.630/0.715/0.804 V
       and the P tail 10/50/90 % at 0.892/1.013/1.123 V, so VDD/2 = 0.850 V sits 46 mV above
       the one and 42 mV below the other, with 3.0 and 4.7 % of the tails switched. At tt
       VDD/2 sits 112 and 273 mV clear, at ff_1v95_85 195 and 507 mV.

Review of the 1.2 V variant plan
--------------------------------

Before the variant was designed, its plan was reviewed with ngspice device sweeps of the native
nfet_03v3_nvt and the two lvt devices and by hand (findings V1 to V9). The variant is a
schematic with estimated wire loads, so every figure below is a schematic figure, from
``signoff run signoff/poprail_1v2.toml`` on commit 10d043f (spice/poprail_1v2_loaded.spice)
unless the row names another run. Three choices of the blocks were made after that review and
were reviewed only with the first cut (R8.1 to R8.6, below): the two output branches of the summing stage are separate
(gp and gn each have their own bottom folding node), the summing sources take their reference
from the N constant-gm loop, and the native pair is held by the lvt N loop, not by a native one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - V1
     - Pairs near weak inversion slew slowly for their GBW, and with a fixed reference the GBW
       spreads 2.3 times over corners and common mode.
     - blocking
     - Each pair's gm is held against res_high_po by a constant-gm loop; each pair is
       degenerated so that its overdrive I/gm stays near 0.1 V; Veff, the slew rate and the
       GBW come from the tables at every corner (sizing/size_1v2.py, steps 1 and 3), and Cc
       from the slew rate at the cold corner (step 4).
     - size_1v2.py step 3: Veff 0.066 to 0.102 V, GBW 11.2 to 14.9 MHz, slew 9.3 to 16.8 V/us
       at the four corners, so the 16 MHz floor of the budget is missed and recorded there.
       Bench ac: crossing 14.7, 10.2, 21.2 and 16.2 MHz with 74.8, 80.6, 60.3 and 66.5 deg of phase
       margin at tt_1v20, ss_1v10_m40, ff_1v30_85 and ss_1v10_m40_lowrc. Rows settle_rise and settle_fall: the worse edge settles in 124.6, 145.6, 106.6 and
       91.1 ns, slewing at 9.0 to 37.9 V/us.
   * - V2
     - A constant sum of the tail currents does not equalize gm between a native and a
       low-threshold pair.
     - serious
     - Each pair's tail comes from its own loop, and the switch mirrors hand the tails over at
       1:1.75 (N to P) and 1:1.2 (P to N). The native pair is held by the lvt N loop, since a
       native cannot be diode-connected at ff, where its VGS is negative.
     - Row cmr_ugf_ratio (bench cmr, every corner): 2.80, 1.91, 2.87 and 1.44 at the four corners, the
       least crossing near the top of the range, listed in signoff/pending.
   * - V3
     - At ff the native leaves saturation above about 0.96 V, where the P pair is off.
     - serious
     - An nfet_01v8_lvt pair takes the N current over at the top through the switch MSW,
       whose gate follows a replica (vtop).
     - Row cmr_gain (bench cmr, every corner): 50.1 dB at 1.05 V at tt_1v20, 40.7 dB at 1.15 V at ff_1v30_85, 60.8 and 65.2 dB at the
       ss corners. The lvt pair carries the top, but the
       native pair, in triode there, bridges the folding nodes through its source resistors
       (doc/failures.md); listed in signoff/pending.
   * - V4
     - A quasi-floating gate keeps 1.1 to 1.3 V on its coupling capacitor from the power-down
       clamps, and no fixed reset level meets the 2 us wake.
     - serious
     - The feedback class-AB control: replicas of Mp and Mn, a minimum selector and a native
       amplifier into the top folding nodes.
     - Row startup (bench wake, every corner): 0.90, 1.94, 0.61 and 1.61 us. Row classab_pm (bench abloop): 82.9 to 89.5 deg, crossing
       at 2.8 to 4.6 MHz.
       Rows iq_out and iq_out_supply (bench startup): 103.0 to 110.2 uA at the four corners and 110.2 to 115.9 uA
       from 1.1 to 1.3 V at ss_1v10_m40, within 30 % of 103.0 uA.
   * - V5
     - A second core with the same benches extracted at four corners doubles CI.
     - serious
     - Every row of the variant runs on the loaded schematic until the core is drawn, and
       the common-mode sweep steps 10 mV only where the crossing, margin or gain moves.
     - ``signoff run signoff/poprail_1v2.toml`` in .ci/run: 50 s for its rows on 8 cores, within the
       10 minutes. .ci/run with both cores on clean clones: 31.0 minutes and 214.9
       CPU-minutes at 10d043f, 29.7 minutes and 213.5 CPU-minutes at dd132a0, the 1.8 V
       core's share about 27 minutes (S5).
   * - V6
     - The settling figure of merit of 0.2 is out of reach with the plan's figures.
     - minor
     - The figure is printed at every corner with 0.15 aimed (stretch rows).
     - Rows settle_fom and ends_fom (benches settle and ends): 0.065 to 0.099 and 0.045 to
       0.068 (aim 0.15).
   * - V7
     - A P pair of 30 um2 alone gives 3.6 mV of offset, and the folding sources were not
       counted.
     - minor
     - P pair devices of 100 um2; size_1v2.py step 8 budgets the offset from the pairs, the
       summing sources and the bottom mirror.
     - size_1v2.py step 8: 2.95 mV sigma at ss_1v10_m40. Row mismatch (40 samples at
       ss_1v10_m40 and ss_1v10_m40_lowrc): 40 of 40 at ss_1v10_m40,
       36 of 40 at ss_1v10_m40_lowrc (listed in signoff/pending), every offset within 8.1 mV,
       sigma 3.5 mV.
   * - V8
     - The 50 mV overlap budget is smaller than a switch's own handover.
     - minor
     - The switch levels come from replicas at each tail's knee, so each handover has room
       of its own.
     - The input block's own bench on the first cut (folding nodes held by sources, plain
       ngspice, each pair counted as working while its gm is within 10 % of its plateau):
       P and native pairs overlap by 0.26 V at ss_1v10_m40 to 0.89 V at ff_1v30_85, native
       and lvt pairs by 0.27 to 0.28 V at every corner. Bench cmr steps 10 mV through each
       handover where the crossing moves.
   * - V9
     - ngspice rejects a native instance at 10 um a finger with nf > 1.
     - minor
     - Each native unit is an instance of its own, 10 um by 0.5 um with nf = 1, and
       sizing/lut.py sweeps the native in exactly that form.
     - size_1v2.py refuses a native with more than one finger (tests/test_size_1v2.py); the
       netlists load in every bench of the configuration.

Review of the 1.2 V variant's first cut
---------------------------------------

One fresh reviewer read the specification, the plan and its review, the variant's netlists,
its configuration and signoff/pending, and simulated the loaded schematic at commit 85ddc36 in
plain ngspice, with decks of its own at the crossings that the plan names (ss at 1.1 V and
85 C, ff at 1.1 V and -40 C, ff at 1.1 V and 85 C, and ff with the passives high), under
power sequences and with other loads. The block choices made after the plan's review were in
its scope. None of the findings is fixed in the first cut; each is recorded here and, where it
misses a row, in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - R8.1
     - At ff, 1.1 V, 85 C with R and C high the 0.5 V step about VDD/2 rises in 206.6 ns (falls
       in 133.0 ns) and the end steps take 254 ns (243 ns at ff, 1.3 V, 85 C with R and C
       high). The rising step ends at 0.8 V, where the crossing is 5.66 MHz against 11.3 MHz
       at VDD/2: the native pair is already out of its range there. With R high the
       constant-gm resistors take the mid-supply crossing from 16.3 to 11.3 MHz.
     - blocking
     - Not fixed in the first cut. Complete the native's top handover before it loses drain
       headroom (R8.2), and restore the 16 MHz floor with the resistors high.
     - The reviewer's settle and common-mode decks at that crossing. The variant's crossings
       are not yet run by the project (signoff/pending, variant_1v2_crossings).
   * - R8.2
     - The top of the common-mode range is lost at hot and fast crossings too, not only at
       ff_1v30_85: the gain falls below 60 dB above 0.85 V at ss, 1.1 V, 85 C (48.3 dB at
       0.95 V) and above 0.72 V at ff, 1.1 V, 85 C (40.7 dB); 53.7 dB at 0.95 V at ff, 1.1 V,
       -40 C. At ss, 1.1 V, 85 C with the input at 0.95 V the natives sit at Vds = 1.5 mV while
       MSW still passes 9.4 uA to them, so the top handover never happens: vtop comes from an
       lvt replica, not from the native's own headroom.
     - serious
     - Not fixed in the first cut. Derive vtop from the native's headroom (the folding node's
       level less the native's VGS), and give each native group a switch of its own, since a
       shared tn keeps n1a, n1b and n2 bridged through the 7 to 14 kohm source resistors
       (doc/failures.md, "poprail_1v2: natives in triode short the output branches").
     - The reviewer's common-mode and operating-point decks; rows cmr_gain and cmr_ugf_ratio
       at the four corners (signoff/pending).
   * - R8.3
     - The gain at VDD/2 is 65.7 dB at ff, 1.1 V, 85 C (row gain, 66 dB): the natives there sit
       at Vds 0.155 V with 21 uS of gds each, three on each folding-node half.
     - serious
     - Not fixed in the first cut; the cause of R8.2, or more room at n1a and n1b.
     - The reviewer's loop-gain deck at that crossing (signoff/pending,
       variant_1v2_crossings).
   * - R8.4
     - The phase margin at ff_1v30_85 is 60.3 deg at 5 pF and falls to 58.6 deg at 5.5 pF,
       57.0 at 6 pF, 47.6 at 10 pF and 36.5 at 20 pF, so the extracted core will have no room
       for its wiring, and no load range is stated.
     - serious
     - Not fixed in the first cut. Retune Rz and Cc for ff with R low, or raise p2, for at
       least 3 deg of margin. The README states the load range from these figures.
     - The reviewer's loop-gain decks at 5 to 20 pF; row pm at ff_1v30_85: 60.3 deg.
   * - R8.5
     - With the input overdriven to VDD at ff_1v30_85, OUT clips at 1.283 V and gp winds down
       to 0.166 V; when INP returns to VDD/2 both output devices conduct (3.92 mA at the
       peak, above 1 mA for 0.30 us) and OUT settles 0.58 us after the edge (0.88 mA peak at
       ss_1v10_m40).
     - minor
     - Not fixed: the input is outside the rated range. An anti-windup clamp on gp, or a
       faster differential slew of the class-AB loop (its tail is half a unit), would bound it.
       The README states the recovery.
     - The reviewer's overdrive sequence deck.
   * - R8.6
     - With IBIAS absent and PD low both constant-gm loops stay off, yet the output pair
       conducts 38 to 45 uA, the supply draws 47 uA and OUT does not follow INP (0.081 V for
       0.650 V at ff_1v30_85).
     - minor
     - Not fixed; the README requires IBIAS while PD is low.
     - The reviewer's sequence deck with IBIAS absent.

Checked with no fault shown: power-up with PD high through the ramp, PD pulses of 20 to 200 ns
and a 10 ns glitch, IBIAS arriving 5 us after the supply and a 100 ns supply ramp (OUT settled
0.55 to 1.94 us after the last event); start-up of both loops, the class-AB loop's margin (84 to
90 deg), wake (0.99 to 1.94 us) and power-down current (at most 0.04 uA) at the crossings; the
output quiescent current (96 to 122 uA over 1.1 to 1.3 V at six corners); the mid-supply step
at the other crossings (94 to 137 ns); headroom of the summing stage at the crossings (50 mV
or more over Vdsat); loads of 1 pF alone and 5 pF with 10 kohm (62 to 86 deg); every device
within its model's ranges.
