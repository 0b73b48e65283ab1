# Crossings

The corners of signoff/poprail.toml pair the slow devices with the low supply and the cold end,
and the fast devices with the high supply and the hot end. The supply, temperature and passive
ranges of the specification also allow the crossings below, so the short benches run there once,
outside CI, with `make crossings`.

| corner | process | VDD (V) | T (C) | R and C |
|---|---|---|---|---|
| ss_1v70_85 | ss | 1.70 | 85 | high |
| ss_1v70_85_lowrc | ss | 1.70 | 85 | low |
| ff_1v95_m40 | ff | 1.95 | -40 | low |
| ff_1v95_m40_highrc | ff | 1.95 | -40 | high |
| ff_1v70_85 | ff | 1.70 | 85 | low |
| ff_1v70_85_highrc | ff | 1.70 | 85 | high |
| sf_1v70_m40_lowrc | sf | 1.70 | -40 | low |
| fs_1v70_m40_lowrc | fs | 1.70 | -40 | low |

## Results

From `make crossings` on commit 6b0eef0, whose circuit and layout are those of this commit. The
first eight columns come from the extracted core (benches/crossings.toml, the core drawn by
layout/poprail.tcl), the last five from the loaded schematic (benches/crossings_schematic.toml,
spice/poprail_loaded.spice), since they read device internals. The limits are those of
signoff/poprail.toml and signoff/poprail_schematic.toml. The end steps run from 0.15 to 0.65 V
and from VDD - 0.65 to VDD - 0.15 V and back (bench ends).

| corner | PM (deg) | gain (dB) | settle rise (ns) | settle fall (ns) | slew match (%) | end steps, worst (ns) | end steps, least slew (V/us) | end steps, slew match (%) | least cascode current (uA) | loop headroom (mV) | loop Iq (uA) | top headroom (mV) | fa - fb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 60 | >= 66 | <= 150 | <= 150 | <= 10 | <= 150 | >= 10 | <= 10 | >= 5 | >= 50 | 160 to 293 | >= 50 | >= 0.15 |
| ss_1v70_85 | 85.9 | 89.7 | 66.2 | 68.8 | 7.7 | 116.3 | 15.5 | **26.3** | **0.72** | 276 | 220 | 110.0 | 0.53 |
| ss_1v70_85_lowrc | 70.7 | 89.7 | 45.7 | 37.6 | 8.3 | 90.3 | 19.4 | **29.2** | **0.71** | 276 | 220 | 110.0 | 0.53 |
| ff_1v95_m40 | 77.1 | 91.8 | 43.4 | 50.1 | 6.1 | 69.2 | 20.0 | **34.5** | **0.0019** | 395 | 235 | 81.6 | 0.75 |
| ff_1v95_m40_highrc | 91.9 | 91.8 | 65.1 | 60.8 | 5.4 | 86.6 | 16.1 | **31.9** | **0.002** | 395 | 235 | 81.6 | 0.75 |
| ff_1v70_85 | 73.4 | 83.3 | 41.8 | 53.9 | 5.6 | 63.8 | 18.2 | **22.0** | **1.1** | 125 | 243 | 50.7 | 0.74 |
| ff_1v70_85_highrc | 88.5 | 83.3 | 68.8 | 67.5 | 5.5 | 85.1 | 14.8 | **17.5** | **1.1** | 125 | 243 | 50.7 | 0.74 |
| sf_1v70_m40_lowrc | 72.2 | 92.8 | 37.8 | 38.4 | 2.4 | 53.3 | 17.8 | **33.2** | **8e-06** | 126 | 169 | 89.2 | 0.35 |
| fs_1v70_m40_lowrc | 73.0 | 91.0 | 49.4 | 38.0 | **12.1** | 60.9 | 19.2 | **31.1** | **0.0073** | 164 | 215 | 78.4 | 0.46 |

Every row holds at every crossing except three, which stay listed in signoff/pending. The
mid-supply slew match at fs, 1.7 V, -40 C with low R and C is 12.1 % (rising 20.4 V/us, falling
17.9 V/us), against 10.4 % before the input stage was gm-equalized. At -40 C the mid-supply
step spans both handovers (at ss_1v70_m40 they lie at 0.80 and 0.89 V, inside the step's 0.60
to 1.10 V). The slow bottom-mirror gate line (doc/failures.md, "Slew rates apart at fs, 1.7 V,
-40 C") and the charge of the P tail node ("Slew rates apart at the ends with the current
switches") are the likely causes, but the currents of this crossing were not traced. The end steps are 17.5 to 34.5 % apart and the
summing-stage cascodes are cut off briefly while slewing, as at the corners of
signoff/poprail.toml, for the causes given there. The end steps settle within 116.3 ns and slew
at 14.8 V/us or more at every crossing. The top-branch headroom at ff, 1.7 V, 85 C (50.7 mV) is
the thinnest margin met.
