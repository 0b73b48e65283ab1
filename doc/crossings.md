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

From `make crossings` on this commit. The first five columns come from the extracted core
(benches/crossings.toml, the core drawn by layout/poprail.tcl), the last five from the loaded
schematic (benches/crossings_schematic.toml, spice/poprail_loaded.spice), since they read device
internals. The limits are those of signoff/poprail.toml and signoff/poprail_schematic.toml.

| corner | PM (deg) | gain (dB) | settle rise (ns) | settle fall (ns) | slew match (%) | least cascode current (uA) | loop headroom (mV) | loop Iq (uA) | top headroom (mV) | fa - fb (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 60 | >= 66 | <= 150 | <= 150 | <= 10 | >= 5 | >= 50 | 160 to 293 | >= 50 | >= 0.15 |
| ss_1v70_85 | 86.0 | 89.8 | 70.0 | 69.1 | 2.6 | 25.7 | 276 | 220 | 110.4 | 0.53 |
| ss_1v70_85_lowrc | 70.9 | 89.8 | 42.8 | 32.3 | 3.6 | 25.6 | 276 | 220 | 110.4 | 0.53 |
| ff_1v95_m40 | 77.4 | 91.8 | 44.0 | 40.9 | 0.4 | 19.3 | 395 | 235 | 81.6 | 0.75 |
| ff_1v95_m40_highrc | 92.4 | 91.8 | 66.0 | 64.7 | 1.4 | 19.4 | 395 | 235 | 81.6 | 0.75 |
| ff_1v70_85 | 73.7 | 83.3 | 44.2 | 42.0 | 1.3 | 28.8 | 125 | 243 | 52.0 | 0.74 |
| ff_1v70_85_highrc | 88.7 | 83.3 | 71.0 | 70.4 | 0.2 | 28.9 | 125 | 243 | 52.0 | 0.74 |
| sf_1v70_m40_lowrc | 73.4 | 92.7 | 46.3 | 40.7 | 7.8 | 6.8 | 126 | 168 | 88.7 | 0.35 |
| fs_1v70_m40_lowrc | 73.2 | 91.1 | 40.1 | 59.3 | **10.4** | 19.1 | 164 | 216 | 78.6 | 0.46 |

Every row holds at every crossing except slew_match at fs, 1.7 V, -40 C with low R and C: the
rising slew is 19.6 V/us and the falling one 17.5 V/us (10.4 %), with 1.8 % overshoot on the
falling step. The bottom mirror's gate line is too slow to follow the step there, and three
resizings of the mirror each broke another row (doc/failures.md), so the miss is listed in
signoff/pending (crossings:spec:slew_match). The loaded schematic gave 12.4 % there before the
core was drawn. The top-branch headroom at ff, 1.7 V,
85 C (52.0 mV) and the least cascode current at sf, 1.7 V, -40 C (6.9 uA) are the thinnest
margins met.
