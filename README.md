# poprail

poprail is a rail-to-rail class-AB unity-gain buffer for on-chip signals and references on
SKY130 (sky130A). It settles a 0.5 V step to 0.05 % within 150 ns into 5 pF in parallel with
100 kohm, from 1.7 to 1.95 V and -40 to 85 C. Complementary low-threshold input pairs feed a
folded-cascode summing stage, whose two outputs drive a push-pull output pair through a
floating class-AB control. Each output gate has its own Miller capacitor (cap_mim_m3_1) with a
nulling resistor (res_high_po). INN is a pin, so the loop is closed at the load.

```
            +------------------ pr_bias (IBIAS 10 uA, PD) -------------------+
            | vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb                        |
            v                                                                  v
INP --+--> pr_input --n1,n2--> pr_fold --gp--> pr_output --> OUT --+-- 5 pF || 100 k
INN --+    (N and P pairs) --p1,p2-->  |  ^        ^  (Mp, Mn,    |
            ^                          |  |        |   Cc+Rz x2)  |
            |                        pr_classab ---+ gn           |
            +--------------------- INN tied to OUT at the load ---+
```

| pin | direction | function |
|---|---|---|
| INP | in | buffer input, 0 to VDD |
| INN | in | feedback input, tied to OUT at the load |
| OUT | out | output, 0.15 V to VDD - 0.15 V |
| IBIAS | in | 10 uA sunk by an NMOS diode (about 0.67 V), connected in power-down too |
| PD | in | static power-down, active high; OUT is high impedance |
| VDD, VSS | supply | 1.7 to 1.95 V |

## Results

Every figure below comes from the schematic (transistors of the kit with junction areas and
estimated wire loads); no layout has been drawn yet. The tt column was made by `make`
(`signoff sim signoff/poprail.toml BENCH --corner tt`), the worst-corner column by
`signoff run signoff/poprail.toml`, both on the netlists of this commit.

| row | limit | tt | worst corner |
|---|---|---|---|
| open-loop gain at VDD/2 (ac.gain_db) | >= 66 dB | 91.0 dB | 84.5 dB at ff_1v95_85 |
| phase margin (ac.pm_deg) | >= 60 deg (65 stretch) | 72.4 deg | 66.4 deg at ff_1v95_85 |
| unity-gain frequency (ac.ugf_mhz) | | 50.9 MHz | |
| rising step, 0.05 % (settle.rise_ns) | <= 150 ns (100 stretch) | 39.5 ns | 47.6 ns at ss_1v70_m40 |
| falling step, 0.05 % (settle.fall_ns) | <= 150 ns (100 stretch) | 39.3 ns | 48.1 ns at ss_1v70_m40 |
| overshoot (settle.overshoot_pct) | | 0.007 % | |
| least gain, 0.15 V to VDD - 0.15 V (cmr.gain_min_db) | >= 60 dB at ss_1v70_m40 | 68.0 dB | 73.4 dB at ss_1v70_m40 |
| mismatch, 40 samples (mc.pass) | >= 38 of 40 at ss_1v70_m40 | 40 of 40 | 40 of 40 at ss_1v70_m40, sigma(Vos) 2.6 mV, worst PM 68.9 deg |
| supply current (iq.idd_ua) | <= 800 uA at tt | 607 uA | |
| wake from PD (wake.settle_us) | <= 2 us | 0.43 us | 0.46 us at ss_1v70_m40 |
| power-down current (wake.idd_pd_ua) | <= 1 uA at tt | 0.045 uA | |
| model against transistors (model.settle_err_pct) | <= 15 % at tt | not built | |

Two figures outside the binding rows are worth knowing. At ff_1v95_85 the power-down current
is 5.6 uA, most of it leakage of the lvt output PMOS into the load, and the least gain over
the common-mode range is 52.8 dB with OUT at 0.15 V. The specification bounds the first at tt and the
second at ss_1v70_m40 only, so both are recorded, not gated.

The rows of the specification, the corners (tt at 1.8 V and 27 C, ss at 1.7 V and -40 C, ff at
1.95 V and 85 C) and their limits are in signoff/poprail.limits.toml. The project's own rows
from the design review (doc/design_review.rst) are in signoff/poprail.toml; all of them are
met on the schematic. Every part that is not built yet (the model, the drawn core, the
datasheet, the 1.2 V variant, the crossing runs) stands in signoff/pending.

## Using it

On a fresh machine of this kind (ngspice 45, the sky130A kit under PDK_ROOT, Python 3.11) two
commands do all the set-up:

    make        # gm/ID tables, sizing, every bench at tt, and the results table
    make test   # pytest, the size check, and signoff run on each configuration

`make` builds the gm/ID tables (sizing/lut.py, about 30 s), runs the sizing procedure
(sizing/size.py), which writes the device sizes into spice/, and then runs each bench at tt.
`make test` is what CI runs (.ci/run). Python needs numpy and pytest (requirements.txt). The
raw-file reader in poprail/measure.py is our own, so no SPICE parsing library is needed.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It
runs the benches at the three corners, holds each figure to its limit and applies the planted
faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. While open rows
remain in signoff/pending, the verdict is SIGNOFF OPEN.

## Blocks

| block | ports (then VDD VSS) | contents |
|---|---|---|
| pr_bias | IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb | reference diode, PMOS references, low-voltage cascode gates, the two class-AB stacks, the PD decode and the power-down switches |
| pr_input | INP INN vtn vtp n1 n2 p1 p2 | nfet_01v8_lvt and pfet_01v8_lvt pairs with their tails; the P pair's well is on its common source |
| pr_fold | n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb | summing sources and cascodes on top, cascoded mirror at the bottom |
| pr_classab | gp gn fa fb vabp vabn (VSS only) | class-AB pair between the output gates and its twin in the mirror branch |
| pr_output | gp gn OUT pdbuf pdb | Mp, Mn, Cc and Rz on each gate, power-down clamps |

The ports differ from the plan in three places. The bottom mirror takes its gate from fb, so
pr_fold needs no vbn and pr_bias gives none. The PMOS devices of pr_classab sit in wells tied
to their sources, so the block has no VDD port. SPICE names are not case-sensitive, so the
buffered power-down lines are called pdbuf and pdb, since a net named pd would join the PD pin.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (pr_bias, pr_input, pr_fold, pr_classab, pr_output) and the top poprail.spice |
| sizing/ | lut.py (gm/ID tables from ngspice sweeps) and size.py (the settling-budget procedure) |
| benches/ | plain ngspice decks: ac, settle, cmr, mc, iq, wake, headroom, and rz for the design review (`make review`) |
| poprail/ | measurement package: raw files, settling time, overshoot, worst picks, bench post scripts |
| tests/ | pytest; cases/ holds inputs we write, faults/ the planted faults |
| signoff/ | poprail.toml, the locked copy poprail.limits.toml, and pending |
| doc/ | design_review.rst and failures.md |

## Sizing

The sizing procedure of our 2.5 V two-stage Miller buffer is carried over. The settling time is
split into slewing and linear settling with an effective overdrive of 0.1 V, the GBW of one
input pair takes a 1.5 margin, the second pole is placed at 2.5 times the GBW of both pairs,
Cc is near 5 Cx and Rz starts at 1/gm. `python3 sizing/size.py` prints every step and each
departure from the 2.5 V design with its reason; `make size-check` fails when a netlist differs
from what it writes. The 2.5 V design is described in "Design steps of a two-stage
Miller-compensated amplifier" (steps (1) to (10)), a forum note in Chinese.
