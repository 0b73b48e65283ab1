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
| ss_1v95_85 | ss | 1.95 | 85 | high |
| ss_1v95_85_lowrc | ss | 1.95 | 85 | low |
| ss_1v95_m40 | ss | 1.95 | -40 | high |
| ss_1v95_m40_lowrc | ss | 1.95 | -40 | low |
| tt_1v70_m40 | tt | 1.70 | -40 | typical |
| tt_1v70_85 | tt | 1.70 | 85 | typical |
| tt_1v95_m40 | tt | 1.95 | -40 | typical |
| tt_1v95_85 | tt | 1.95 | 85 | typical |
| ff_1v70_m40 | ff | 1.70 | -40 | low |
| ff_1v70_m40_highrc | ff | 1.70 | -40 | high |

## Results

From `make crossings` on commit 75d2c47, whose circuit and layout are those of this commit. The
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
| ss_1v95_85 | 87.2 | 90.5 | 67.3 | 61.0 | 2.5 | 147.3 | 16.1 | **27.1** | **0.77** | 319 | 248 | 112.2 | 0.75 |
| ss_1v95_85_lowrc | 72.0 | 90.5 | 41.8 | 58.3 | 3.0 | 124.7 | 20.0 | **30.2** | **0.75** | 319 | 248 | 112.2 | 0.75 |
| ss_1v95_m40 | 88.6 | 93.8 | 59.2 | 53.8 | 0.9 | 113.9 | 15.2 | **30.4** | **7.2e-05** | 428 | 217 | 90.0 | 0.52 |
| ss_1v95_m40_lowrc | 73.2 | 93.8 | 45.9 | 52.3 | 0.6 | 97.8 | 18.9 | **33.0** | **6.3e-05** | 428 | 217 | 90.0 | 0.52 |
| tt_1v70_m40 | 81.5 | 92.1 | 48.9 | 54.0 | 1.2 | 84.4 | 17.0 | **31.3** | **0.00023** | 246 | 192 | 83.7 | 0.41 |
| tt_1v70_85 | 80.2 | 87.8 | 53.7 | 53.7 | 7.0 | 80.1 | 16.8 | **25.9** | **0.84** | 221 | 230 | 105.6 | 0.64 |
| tt_1v95_m40 | 83.5 | 92.8 | 51.6 | 44.5 | 2.9 | 105.3 | 17.8 | **32.6** | **0.0003** | 488 | 225 | 85.8 | 0.64 |
| tt_1v95_85 | 81.5 | 88.6 | 56.0 | 46.5 | 0.1 | 96.2 | 17.3 | **26.7** | **0.94** | 222 | 257 | 107.6 | 0.87 |
| ff_1v70_m40 | 75.2 | 91.1 | 40.1 | 40.8 | 0.3 | 56.2 | 19.6 | **33.1** | **0.0017** | 306 | 202 | 79.6 | 0.52 |
| ff_1v70_m40_highrc | 90.4 | 91.1 | 64.2 | 67.0 | 0.7 | 68.7 | 15.7 | **30.6** | **0.0018** | 306 | 202 | 79.6 | 0.52 |

Every row holds at every crossing except three, which stay listed in signoff/pending. The
mid-supply slew match at fs, 1.7 V, -40 C with low R and C is 12.1 % (rising 20.4 V/us, falling
17.9 V/us), against 10.4 % before the input stage was gm-equalized. At -40 C the mid-supply
step spans both handovers (at ss_1v70_m40 they lie at 0.80 and 0.89 V, inside the step's 0.60
to 1.10 V). The slow bottom-mirror gate line (doc/failures.md, "Slew rates apart at fs, 1.7 V,
-40 C") and the charge of the P tail node ("Slew rates apart at the ends with the current
switches") are the likely causes, but the currents of this crossing were not traced. The end steps are 17.5 to 34.5 % apart and the
summing-stage cascodes are cut off briefly while slewing, as at the corners of
signoff/poprail.toml, for the causes given there.

The slowest crossing is ss, 1.95 V, 85 C with R and C high. There the rising top end step
(VDD - 0.65 to VDD - 0.15 V) settles in 147.3 ns, only 2.7 ns inside the 150 ns limit. In the
waveform of that run OUT overshoots by 0.6 % of the step and is still 2 mV high 100 ns after the
edge. Every other end step settles within 124.7 ns, and every edge slews at 14.8 V/us or more.
This end step and the top-branch headroom at ff, 1.7 V, 85 C (50.7 mV against 50 mV) are the
thinnest margins met.
