Design review
=============

The plan was reviewed before design by working concrete failing cases through it (findings DR1
to DR8), and a second reading of the plan gave case R2.1. Each finding is covered by a bench or
a run of the schematic. All figures below are schematic figures from
``signoff run signoff/poprail.toml`` on the netlists of this commit, unless the row says
otherwise. No layout exists yet, so nothing here is from an extracted netlist.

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
       1.8 V. Least Vds - Vdsat 91.6 mV at 1.6 V (limit 50). Iq 164.7, 182.0 and 196.4 uA,
       within 30 % of 225.9 uA at tt and above the 160 uA floor. On the first design the
       same bench gave 149 uA at 1.6 V; the class-AB pair was lengthened and its density
       lowered (see doc/failures.md, "Output current low at 1.6 V").
   * - DR2
     - IBIAS opened in power-down while the bench's source still pushes: the pin flies to a
       junction and the power-down current reads false.
     - blocking
     - The reference diode stays connected in power-down; only a pass switch cuts the mirror
       gate line. The benches feed IBIAS from a PMOS mirror on a supply of its own.
     - Row ibias_pd (bench wake): v(IBIAS) in power-down 0.63 to 0.73 V over the corners.
       Row idd_pd: 0.045 uA at tt (limit 1 uA).
   * - DR3
     - Body effect cuts the overlap of the two pairs at ss, 1.7 V, -40 C, so gain, phase margin
       and offset at VDD/2 are read on a slope.
     - serious
     - The P pair's well is on its common source (spice/pr_input.spice).
     - Bench cmr at ss_1v70_m40, 10 mV steps from 0.45 V to VDD - 0.45 V, every point echoed
       with its gain and phase margin. Least gain 73.4 dB at 1.55 V, least phase margin
       72.1 deg (row cmr_pm holds the phase margin over the range at every corner: 64.7 deg at
       ff_1v95_85).
   * - DR4
     - With the 2.5 V design's Cc of 0.2 to 0.3 CL and Rz at 1/gm, p2 falls near 1.9 GBW and
       the phase margin near 55 deg at ff, 85 C.
     - serious
     - size.py uses the full p2 expression with Cx from the tables (Cc 1.10 pF a side, 0.44 CL
       in all) and moves Rz to 2.4 times the zero-placement value, 3.0 kohm.
     - size.py prints Cx, Cc/CL, the tails and Rz. Bench rz (``make review``) at ff_1v95_85
       alters both resistor bodies: 43.5 deg with Rz at 1/gm (219 ohm), 55.5 deg with the
       zero placed near p2 (1.27 kohm), 66.4 deg with the chosen 3.0 kohm (row pm, limit 60).
   * - DR5
     - Mp at its triode edge 0.15 V from the rail if its width follows the 2.5 V design.
     - serious
     - Step 4 of size.py bounds Vdsat of Mp at ss, -40 C and the top-branch headroom at ff,
       85 C. With the class-AB pair at L = 0.5 um the two bounds leave no density between them
       at 0.1 V, so the Vdsat bound is taken at 0.12 V, a departure that size.py prints.
     - Bench cmr at ss_1v70_m40 prints Vdsat and gds of Mp and Mn at both ends: Mp Vdsat
       0.109 V and 0.174 V, row cmr_gain 73.4 dB (limit 60).
   * - DR6
     - Summing sources at 1.5 times one tail starve the output-side bottom cascode in the
       falling step; the two edges slew apart.
     - serious
     - Summing sources at 2 times both tails. At the plan's 1.2 and at 1.5 the cascode still
       fell to 0.07 and 0.08 uA for about 2 ns after the falling edge, when the P pair's tail
       node discharges through the pair. A wide reference pass switch (see doc/failures.md)
       brought the two slew rates together.
     - Rows slew_cascodes and slew_match (bench settle) at tt and ss_1v70_m40: least cascode
       current 26.1 uA at tt and 9.0 uA at ss (limit 5 uA); slew rates differ by 8.7 % at tt
       and 8.9 % at ss (limit 10 %).
   * - DR7
     - At ff, 1.95 V, 85 C gp sits only Vsg(Mp) below VDD, the output-side top cascode goes
       triode and the first stage loses 25 to 30 dB.
     - serious
     - Step 4 of size.py requires Vsg(Mp) at ff, 85 C to exceed the summing source's Vsd, the
       cascode's Vdsat and 50 mV, counting the class-AB device's shift of the loop. Mp is at
       L = 0.5 um (at 0.35 um the first cut gave 58 dB at ff).
     - Row top_headroom (bench headroom) at every corner: least margin 62.6 mV at ff_1v95_85
       (limit 50). Row gain at ff_1v95_85: 84.5 dB.
   * - DR8
     - A model fed one GBW at VDD/2 misses the transistor settling by 38 % at tt, since both
       step ends sit at the edge of the two-pair window.
     - serious
     - The model is to take GBW and slew rate at each step's final common mode, rising and
       falling apart.
     - Not run: the model and its bench are not built yet (signoff/pending, rows model and
       poprail:spec:model_settle).
   * - R2.1
     - The start-up row passes a buffer that stays dead after PD falls (OUT already at its
       0 V "final value") or one that never powers down, and no row held the power-down
       current.
     - serious
     - poprail/wake_post.py fails the run unless OUT lies at least 0.25 V below INP before PD
       falls and ends within 10 mV of INP. A project row holds idd_pd to 1 uA at tt.
     - tests/test_posts.py: dead, never-powered-down, half-off and leaky cases. Rows startup
       (0.40 to 0.46 us) and idd_pd (0.045 uA at tt). OUT before PD falls: 3 mV at tt and
       0.34 V at ff_1v95_85, where the lvt output PMOS leaks about 3.4 uA into the load.
