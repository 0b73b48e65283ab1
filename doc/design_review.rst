Design review
=============

The plan was reviewed before design by working concrete failing cases through it (findings DR1
to DR8), and a second reading of the plan gave case R2.1. The first cut was then reviewed
against the corners and the drawing (R3.1 to R3.4), and the plan of the drawn core against the
first cut's sizes (R4.1 to R4.5). Each finding is covered by a bench or a run. Figures of DR1
to R2.1 are schematic figures, from ``signoff run signoff/poprail_schematic.toml`` on this
commit (the top loaded with the extracted wiring) and from ``signoff run signoff/poprail.toml``
on commit 00ee056, before the core had its layout (no wire loads), unless the row says
otherwise; the rows of R3 and R4 name their runs. Extracted figures come from
``signoff run signoff/poprail.toml`` and ``signoff run signoff/poprail_core.toml``, whose
core is drawn by layout/poprail.tcl.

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
