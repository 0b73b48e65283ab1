# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the corners named.

## Top cascode in triode at ff, 85 C

The first cut had Mp at L = 0.35 um. At ff_1v95_85 its Vsg fell to 0.22 V, gp rose to 1.73 V,
the output-side top cascode went into triode (Vsd 48 mV against Vdsat 120 mV) and the open-loop
gain dropped to 58 dB. The pfet_01v8_lvt threshold at 0.35 um collapses to about 0.06 V there.
Mp moved to L = 0.5 um, where Vsg at the same density is about 0.15 V higher, and step 4 of
size.py now holds Vsg(Mp) at ff, 85 C above the top branch's needs. The gain at ff is 85.6 dB.

## Bottom mirror at the edge of triode

In the first cut the NMOS cascode-bias diode was too wide, vbnc sat at 0.79 V and the bottom
mirror had Vds = 86 mV against a Vdsat of 92 mV at tt. The diode was made narrow and long, and
size.py now computes its width so that the mirror sits 0.1 V above its Vdsat.

## Offset dominated by the summing stage

With a short lvt bottom mirror (L = 0.5 um) and short summing sources, four mismatch samples at
ss_1v70_m40 spread from -6.6 to 8.9 mV, a sigma near 6 mV. Their gm is several times the
pair's, so their threshold mismatch dominated. The summing sources went to L = 1 um and the
mirror to L = 2 um at a lower gm/ID, and the N pair to L = 1 um. The 40 samples now give a
sigma of 2.1 mV and a worst |Vos| of 5.3 mV.

## Phase margin with Rz from the zero-placement formula

With Rz at the one-path estimate (1.1 kohm) the phase margin was 59.6 deg at ff_1v95_85, below
the 60 deg row. The two Miller paths share OUT, and the estimate undercounts the resistance
needed. Rz was moved to 1.8 times the estimate (2.0 kohm), which gives 66.9 deg at ff and
73.0 deg at tt (bench rz, `make review`).

## Output-side bottom cascode cut off in the falling step

With the summing sources at 1.2 times both tails, the output-side bottom cascode fell to
0.07 uA in the falling step at tt. The sources were raised to 1.5 times both tails, which leaves
about 40 uA in the static full-steering case. The cascode still drops to 4.4 uA at tt and
0.08 uA at ss_1v70_m40 for about 2 ns after the falling edge. The P pair's tail node, held by
the pair's capacitance, discharges through the pair and briefly lifts its current above the
tail. This is still open (rows slew_cascodes and slew_match in signoff/pending).

## Power-down check at ff, 85 C

The wake check first required OUT below 0.1 V before PD falls. At ff_1v95_85 the lvt output
PMOS, with its gate at VDD, leaks about 4 uA into the 100 kohm load and holds OUT at 0.41 V,
so an amplifier that was off failed the check. The check now requires OUT to lie at least
0.25 V below INP, which still fails an amplifier that never powers down (OUT stays at INP).
