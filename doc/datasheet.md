# poprail datasheet

poprail is a rail-to-rail class-AB unity-gain buffer for SKY130 (sky130A). It drives on-chip
signals and references inside a mixed-signal chip, and settles a 0.5 V step to 0.05 % within
150 ns into 5 pF in parallel with 100 kohm, from 1.7 to 1.95 V and -40 to 85 C. Complementary
low-threshold input pairs (nfet_01v8_lvt and pfet_01v8_lvt) feed a folded-cascode summing
stage, whose two outputs drive a push-pull output pair through a floating class-AB control.
Each output gate has its own Miller capacitor (cap_mim_m3_1, 1.1 pF) with a nulling resistor
(res_high_po, 3 kohm). The core is one drawn cell of 29,864 um2.

Figures in this sheet carry their source. Extracted figures come from the core drawn by
layout/poprail.tcl and extracted by Magic with capacitance only, and model figures from
poprail/model.py. Unless a row says otherwise, they are from `signoff run signoff/poprail.toml`
on commit 0c1947f, whose circuit and layout are those of this commit.

## Pins

| pin | direction | function |
|---|---|---|
| INP | in | buffer input, 0 to VDD |
| INN | in | feedback input, tied to OUT at the load |
| OUT | out | output, 0.15 V to VDD - 0.15 V |
| IBIAS | in | 10 uA sunk into the pin by an NMOS diode at about 0.67 V |
| PD | in | static power-down, active high |
| VDD | supply | 1.7 to 1.95 V |
| VSS | supply | ground |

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

| block | contents |
|---|---|
| pr_bias | reference diode, PMOS references, low-voltage cascode gates, the two class-AB stacks, the PD decode and the power-down switches |
| pr_input | N and P input pairs with their tails, a current switch and mirror each way, and the replicas that set the switch levels; the P pair's well is on its common source |
| pr_fold | summing sources and cascodes on top, cascoded mirror at the bottom |
| pr_classab | class-AB pair between the output gates and its twin in the mirror branch |
| pr_output | Mp and Mn, Cc and Rz on each gate, power-down clamps |

## Input stage

Near either rail only one of the two input pairs conducts, and with fixed tails the loop there
would run at about half its mid-supply speed. Each tail node therefore carries a current switch
of the pair's own device type. As the common mode leaves the N pair's range, the switch XMSN
takes the N tail and a PMOS mirror (12:20 fingers) adds 1.67 times that current to the P tail. Near VDD the
switch XMSP takes the P tail and an NMOS mirror (10:8 fingers) adds 0.8 times it to the N tail. The switch
gates sit on replicas of the tail nodes (a pair-type device over a tail-type device at one
bias unit), so the handovers follow the corner. The two ratios differ because they were set
from loop-gain runs at both ends at every corner. The N ratio is held down by the phase margin
at ss, -40 C, where the N pair is the stronger of the two, and near VDD at tt and ff the output
stage, not the input pair, sets the crossing.

The handovers, from a DC sweep of the follower's input on the loaded schematic (sizing/size.py
prints them):

| corner | N tail in its switch, 90 / 50 / 10 % | P tail in its switch, 10 / 50 / 90 % | VDD/2 |
|---|---|---|---|
| tt | 0.588 / 0.687 / 0.788 V | 1.173 / 1.310 / 1.437 V | 0.900 V, 112 and 273 mV clear |
| ss_1v70_m40 | 0.630 / 0.715 / 0.804 V | 0.892 / 1.013 / 1.123 V | 0.850 V, 46 and 42 mV clear |
| ff_1v95_85 | 0.554 / 0.666 / 0.780 V | 1.482 / 1.635 / 1.780 V | 0.975 V, 195 and 507 mV clear |

At ss, -40 C VDD/2 lies close to both handovers, and 3.0 and 4.7 % of the tails are already in
the switches there.

## Bias and power-down

The buffer takes its currents from 10 uA sunk into IBIAS. We drove the pin from a PMOS mirror
on a supply of its own, so that the current of the reference is not counted in the buffer's.
The diode stays connected in power-down and keeps sinking the bench current there, with IBIAS
at 0.63 to 0.73 V.

PD is static and active high. Two inverters inside pr_bias decode it, and there is no clocked
logic in the IP. With PD high the bias lines are pulled to their rails and both output gates
are clamped off. OUT is then high impedance except at the fast, hot corner, where the lvt
output PMOS leaks. The table gives the current that OUT sources with PD high and OUT held near
each rail (bench wake, extracted layout, commit 0c1947f):

| corner | OUT at 0.15 V | OUT at VDD - 0.15 V |
|---|---|---|
| tt | 0.026 uA | 0.007 uA |
| ss_1v70_m40 | below 0.001 uA | below 0.001 uA |
| ff_1v95_85 | 4.024 uA | 1.186 uA |
| ss_1v70_m40_lowrc | below 0.001 uA | below 0.001 uA |

PD must not toggle faster than the wake time below, because the buffer is not specified while
it wakes.

## Use

Close the loop at the load by tying INN to OUT there. The figures below hold for this
use, which is what every bench simulates:

| condition | value |
|---|---|
| source | INP driven through 1 kohm with 1 ns edges |
| load | 5 pF in parallel with 100 kohm from OUT to VSS |
| bias | 10 uA into IBIAS |
| input common mode | VDD/2 unless a row says otherwise |
| step | 0.5 V, VDD/2 - 0.25 V to VDD/2 + 0.25 V and back |

Note that the input range is rail-to-rail, but the loop gain is held to 60 dB from 0.15 V to
VDD - 0.15 V at the slow corner only. At ff_1v95_85 it falls to 57.7 dB with OUT at 0.15 V.
Offsets are untrimmed.

## Electrical characteristics

Min, typical and max are taken over the corners tt (1.8 V, 27 C), ss_1v70_m40 (1.7 V, -40 C,
resistors and capacitors high), ff_1v95_85 (1.95 V, 85 C, low) and ss_1v70_m40_lowrc (1.7 V,
-40 C, low); typical is tt. E is the extracted layout and M the model.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| supply voltage | | 1.7 | 1.8 | 1.95 | V | specification |
| temperature | | -40 | 27 | 85 | C | specification |
| supply current (iq.idd_ua) | idle, 10 uA of IBIAS included | 471 | 540 | 609 | uA | E |
| power-down current (wake.idd_pd_ua) | PD high, tt | | 0.041 | | uA | E |
| wake time (wake.settle_us) | PD falling to OUT within 250 uV, input at VDD/2 | 0.39 | 0.41 | 0.45 | us | E |
| IBIAS in power-down (wake.vibias_pd_v) | | 0.63 | 0.67 | 0.73 | V | E |
| open-loop DC gain (ac.gain_db) | common mode VDD/2 | 84.5 | 91.0 | 93.0 | dB | E |
| least open-loop gain (cmr.gain_min_db) | common mode 0.15 V to VDD - 0.15 V | 57.7 | 71.3 | 77.2 | dB | E |
| unity-gain frequency (ac.ugf_mhz) | common mode VDD/2 | 31.5 | 32.4 | 35.6 | MHz | E |
| least unity-gain frequency (cmr.ugf_min_mhz) | common mode 0.15 V to VDD - 0.15 V | 15.3 | 15.3 | 25.9 | MHz | E |
| largest over least unity-gain frequency (cmr.ugf_ratio) | common mode 0.15 V to VDD - 0.15 V | 1.42 | 2.18 | 2.18 |  | E |
| GBW, least of five levels (model.gbw_min_mhz) | VDD/2, VDD/2 +/- 0.25 V, 0.4 V, VDD - 0.4 V | 25.7 | 27.3 | 32.1 | MHz | M, from the E loop gain |
| phase margin (ac.pm_deg) | common mode VDD/2 | 70.7 | 81.2 | 86.3 | deg | E |
| least phase margin (cmr.pm_min_deg) | common mode 0.15 V to VDD - 0.15 V | 64.9 | 72.6 | 79.2 | deg | E |
| slew rate, rising (settle.slew_rise_vus) | 20 to 80 % of the step | 15.7 | 18.6 | 20.8 | V/us | E |
| slew rate, falling (settle.slew_fall_vus) | 20 to 80 % of the step | 15.3 | 18.2 | 21.2 | V/us | E |
| slew-rate difference (settle.slew_match_pct) |  | 1.4 | 2.1 | 2.6 | % | E |
| settling, rising (settle.rise_ns) | 0.5 V step to 0.05 % | 43.8 | 51.2 | 76.6 | ns | E |
| settling, falling (settle.fall_ns) | 0.5 V step to 0.05 % | 39.2 | 49.6 | 65.9 | ns | E |
| overshoot (settle.overshoot_pct) |  | 0.007 | 0.007 | 0.451 | % | E |
| figure of merit (settle.fom) | 5 pF x 0.5 V / (settling time x supply current) | 0.065 | 0.086 | 0.086 | pF V/(ns mA) | E |
| end steps, worst edge (ends.worst_ns) | 0.15 to 0.65 V and VDD - 0.65 to VDD - 0.15 V, and back, to 0.05 % | 66.1 | 86.5 | 86.5 | ns | E |
| end steps, least slew rate (ends.slew_min_vus) | 20 to 80 % of each edge | 14.5 | 17.7 | 18.7 | V/us | E |
| end steps, slew-rate difference (ends.slew_match_pct) | larger of the two ends | 22.3 | 30.1 | 31.8 | % | E |
| end steps, figure of merit (ends.fom) | as above, worst edge | 0.053 | 0.053 | 0.079 | pF V/(ns mA) | E |
| offset, sigma (mc.vos_mv) | 40 fixed-seed samples at ss_1v70_m40 (the same at ss_1v70_m40_lowrc) | | 3.02 | | mV | E |
| offset, largest of the 40 samples | | | | 8.3 | mV | E |
| mismatch yield (mc.pass) | \|Vos\| <= 10 mV, gain >= 66 dB, PM >= 60 deg | 40 of 40 | 40 of 40 | 40 of 40 | | E |
| least phase margin of 40 samples | ss_1v70_m40_lowrc | 68.5 | | | deg | E |
| output noise (model.noise_tran_uv) | 10 Hz to 1 GHz, VDD/2 | 209 | 246 | 272 | uV rms | E, .noise |
| offset spread (model.offset_sigma_mv) | DC sensitivities | 2.55 | 2.59 | 2.69 | mV | M, from the E netlist |
| settling, worse edge (model.settle_ns) | 0.5 V step to 0.05 % | 39.2 | 51.9 | 60.4 | ns | M |
| model against extracted (model.settle_err_pct) |  | 6.7 | 6.7 | 34.8 | % | M and E |
| core area | | | 29,864 | | um2 | E, `signoff run signoff/poprail_core.toml` |

The end steps hold the 150 ns limit with room at every corner and slew at 14.5 V/us or more,
but their rising and falling slew rates stay 22 to 32 % apart at the low end, and the crossing
falls near VDD at tt and ff, where the output PMOS leaves saturation (2.18 times apart at tt).
Both stay listed in signoff/pending, with their causes in doc/failures.md.

Mismatch at tt and ff_1v95_85 is run outside CI with `make corners` (benches/corners.toml, 40
fixed-seed samples each on the extracted core, commit 0c1947f with the row's corners named, as
on this commit). Every sample holds at both: sigma(Vos) is 2.90 mV at tt and 2.87 mV at
ff_1v95_85, the largest offset 7.8 mV, and the least phase margin 79.8 and 73.1 deg.

The crossings that the supply, temperature and passive ranges also allow were run once outside
CI with `make crossings` on commit 75d2c47, on the extracted core (doc/crossings.md). The least
phase margin there is 70.7 deg (ss, 1.7 V, 85 C, low R and C), the longest mid-supply settling
68.8 ns and the least gain 83.3 dB. The slowest crossing is ss, 1.95 V, 85 C with R and C high,
where the rising step from VDD - 0.65 to VDD - 0.15 V settles in 147.3 ns, 2.7 ns inside the
limit. The mid-supply slew-rate match at fs, 1.7 V, -40 C with low R and C is 12.1 % against
10 %, and the end steps are 17.5 to 34.5 % apart at every crossing. Both stay listed in
signoff/pending.

## Settling and error model

poprail/model.py runs the settling budget of the sizing procedure forward. For each edge, the
bench (`signoff sim signoff/poprail.toml model --corner tt`, poprail/model_bench.py) probes the
loop gain L(f) with the input held at that edge's final level, VDD/2 + 0.25 V for the rising
edge and VDD/2 - 0.25 V for the falling one, and measures the 20 to 80 % slew rate SR of a
short 0.5 V step. The loop is taken as two poles,

    L(s) = A0 / ((1 + s/p1) (1 + s/p2)),    GBW = A0 p1,

with A0 read at 1 Hz, GBW read as the median of |L| f from a thirtieth to a third of the
unity-gain frequency f_u, and p2 from the phase margin at f_u, PM = 90 deg - atan(f_u/p2). GBW
is read below the crossing because the zero of Rz lifts |L| near f_u. At tt the crossing of the
rising edge is at 32.6 MHz while its GBW is 29.1 MHz, and the settling tail follows the latter.

The error e of the output against its final value first falls at SR. Once e reaches
SR/(2 pi GBW), where a linear loop would fall exactly as fast, the loop settles linearly,

    e'' + (p1 + p2) e' + (1 + A0) p1 p2 e = 0,   e(0) = SR/(2 pi GBW),   e'(0) = -SR,

and the settling time is the slewing time plus the last time that |e| leaves 250 uV (0.05 % of
the step).

The integrated output noise is the input-referred density of `.noise` (input source Vsrc,
ngspice's sparse solver, since KLU gives wrong noise) through the model's closed loop,

    v_n^2 = integral from 10 Hz to 1 GHz of S_in(f) |L/(1 + L)|^2 df,

and the bench prints the transistors' own integrated output noise over the same band beside it.
The density includes every device of the core, the 1 kohm source, the 100 kohm load and the
bench's reference mirror. The
bench also runs the kit's Rz resistor alone in `.noise`, and its density matches 4kTR exactly
(ratio 1.000 at every corner), so res_high_po makes noise in `.noise`.

The offset spread comes from DC sensitivities. Every group of devices that share nets and size
carries a 1 uA sense current from drain to source in turn, and the shift of OUT gives its
transresistance Z. A threshold shift of one device moves OUT by gm Z times the shift, so with
the kit's mismatch coefficients A_VT (models_global, sw_mm_vth0) the spread is

    sigma_os^2 = sum over devices of (gm Z A_VT)^2 / (W L).

Only threshold mismatch is counted. The settled error of a level is taken as normal, with the
systematic error of the operating point (finite gain included) as its mean and sigma_os and
v_n together as its spread. The settled error of a whole step takes the difference of the
sensitivities at its two levels and the noise of both samples.

Per corner, from the model bench of `signoff run signoff/poprail.toml` on commit 0c1947f
(the extracted core):

| figure | tt | ss_1v70_m40 | ff_1v95_85 | ss_1v70_m40_lowrc |
|---|---|---|---|---|
| GBW, rising edge (1.15 V at tt) | 29.1 MHz | 25.9 MHz | 30.6 MHz | 32.4 MHz |
| GBW, falling edge (0.65 V at tt) | 29.0 MHz | 27.2 MHz | 30.6 MHz | 34.0 MHz |
| GBW at 0.4 V and at VDD - 0.4 V | 28.3, 27.3 MHz | 27.3, 25.7 MHz | 29.8, 30.1 MHz | 34.2, 32.1 MHz |
| p2 at VDD/2 | 209 MHz | 520 MHz | 115 MHz | 102 MHz |
| slew rate, rising and falling | 18.6, 18.3 V/us | 15.7, 15.5 V/us | 20.8, 21.3 V/us | 19.5, 19.4 V/us |
| settling, model, rising and falling | 47.8, 51.9 ns | 54.4, 60.4 ns | 35.9, 39.2 ns | 50.2, 41.4 ns |
| settling, extracted, rising and falling | 51.2, 49.6 ns | 76.6, 65.9 ns | 43.8, 60.0 ns | 59.6, 39.2 ns |
| model against extracted (settle_err_pct) | 6.7 % | 28.9 % | 34.8 % | 15.8 % |
| output noise, model | 219 uV | 196 uV | 245 uV | 189 uV |
| output noise, extracted (.noise) | 246 uV | 221 uV | 272 uV | 209 uV |
| offset spread sigma_os | 2.59 mV | 2.69 mV | 2.55 mV | 2.69 mV |
| settled level, mean and sigma (worse edge) | -52, 2977 uV | -46, 3381 uV | -65, 2664 uV | -46, 3381 uV |
| settled levels within 250 uV of INP | 6.7 % | 5.9 % | 7.5 % | 5.9 % |
| step size error, mean and sigma | 38, 1118 uV | 98, 2370 uV | 20, 544 uV | 98, 2369 uV |
| steps within 250 uV of 0.5 V | 18 % | 8 % | 35 % | 8 % |

The model agrees with the extracted core within 15 % at tt, which is what the specification
asks (row model_settle). At the other corners it is printed and not held to a limit. At tt the
residue is the zero of Rz, which the two-pole loop leaves out. On the rising edge the
transistors slew faster than SR at first and then settle more slowly than the model in the last
decade, where the closed-loop pole that sits near the zero carries the tail (doc/failures.md,
"Model faster than the transistors"). At ss_1v70_m40 and ff_1v95_85 the model is 29 and 35 %
fast. There the step ends inside a handover of the current switches (the falling edge at ff
ends at 0.73 V, in the N handover from 0.55 to 0.78 V), and the extracted edge takes a slow
last part that the model has no term for. We did not trace that tail further.

Note that the untrimmed offset, not the settling, dominates the absolute error. Only about 7 %
of parts would hold a settled level within 250 uV of INP, while the error of a step's size,
from which the offset mostly cancels, is within 250 uV in about half of them.

## Curves

All curves are from the extracted layout and come from `make plots`, which reads the run
folders of `signoff run signoff/poprail.toml` (poprail/plots.py), here those of the run on
commit 0c1947f.

![loop gain](loop_gain.png)

![step response](step.png)

![gain and unity-gain frequency over common mode](cmr_gain.png)

![offset histogram](offset.png)

![output noise](noise.png)

![layout](layout.png)

## Departures from the 2.5 V design

The sizing procedure of our 2.5 V two-stage Miller buffer was carried over (sizing/size.py),
and `python3 sizing/size.py` prints every departure from it with its reason. In short:

| departure | reason |
|---|---|
| The P pair stays in moderate inversion (gm/ID 16). | Weak inversion at about 22 uA would need more than 300 um of pfet_01v8_lvt. |
| p2 is placed against twice the GBW of one pair. | Both pairs conduct at mid-supply, so the GBW doubles there. |
| Cc is near 0.44 CL in total, both capacitors at 5 times gp's capacitance. | Mp works in moderate inversion at 1.8 V, and equal capacitors let gp and gn slew together through the floating control. The 2.5 V design used 0.2 to 0.3 CL. |
| Rz is 3 kohm, 2.4 times the zero-placement estimate, not 1/gm (219 ohm). | The two Miller paths share OUT, so the one-path formula undercounts. The value is near the best phase margin at ff, 85 C. |
| The Vdsat bound of Mp is 0.12 V, not 0.1 V. | The top-branch headroom at ff, 85 C needs the current density. The gain is still held from 0.15 V to VDD - 0.15 V. |
| The pairs are sized for two thirds of the GBW that places p2. | The first cut settled in 48 ns against a 100 ns aim, and its phase margin fell to 58.7 deg at ss, -40 C with low R and C under the drawn core's loads. The spare speed went into margin. |
| The summing sources carry 2 times both tails, not 1.2. | At 1.2 and 1.5 the output-side bottom cascode was starved. The rule of the gm-equalized stage (tail plus the tail node's C dV/dt plus 5 uA) asks 282 uA a source, beyond the supply limit, so the cascode is still cut off briefly in the steps (signoff/pending). |
| The switch mirrors run at 1:1.67 into the P tail and 1:0.8 into the N tail, not at the gm tables' 1:1.6 and 1:1. | Set from loop-gain runs at both ends at every corner. A larger N ratio took the phase margin at ss, -40 C with low R and C below 60 deg. |
| The summing sources and the bottom mirror are long devices. | Their gm is several times the pair's, so their mismatch dominates the offset. |

## What was not characterised

- Wire resistance. Every extracted figure is from a capacitance-only extraction. With wire
  resistance the phase margin at ss_1v70_m40_lowrc was 69.95 deg against 71.36 deg in a review
  run (doc/design_review.rst, R5.2).
- Supply rejection, distortion, output current limit, loads other than 5 pF in parallel with
  100 kohm, and sources other than 1 kohm.
- Noise below 10 Hz and the noise of a sampled output. ngspice's devices are silent in
  transient, so the settled-error distribution uses the `.noise` figure.
- Mismatch of the current factor and of the passives, which the model's offset spread leaves
  out. The 40-sample mismatch runs include every mismatch parameter of the kit.
- Temperatures and supplies outside -40 to 85 C and 1.7 to 1.95 V, and the 1.2 V variant with
  a gm-equalized input stage, which is not built.
