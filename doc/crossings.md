# Crossings

The corners of signoff/poprail.toml pair the slow devices with the low supply and the cold end,
and the fast devices with the high supply and the hot end. The supply, temperature and passive
ranges of the specification also allow the crossings below, so the short benches run there once,
outside CI, with `make crossings` (benches/crossings.toml). The loaded schematic
(spice/poprail_loaded.spice) stands in for the core, so the device diagnostics of the
schematic configuration run here as well.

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

Schematic figures from `make crossings` on this commit, with the wire loads that
spice/poprail_loaded.spice gives. The limits are those of signoff/poprail.toml and
signoff/poprail_schematic.toml.

| corner | PM (deg) | gain (dB) | settle rise (ns) | settle fall (ns) | slew match (%) | least cascode current (uA) | loop headroom (mV) | loop Iq (uA) | top headroom (mV) | fa - fb (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 60 | >= 66 | <= 150 | <= 150 | <= 10 | >= 5 | >= 50 | 160 to 293 | >= 50 | >= 0.15 |
| ss_1v70_85 | 84.7 | 89.9 | 65.2 | 65.8 | 7.3 | 27.7 | 276 | 220 | 110.4 | 0.53 |
| ss_1v70_85_lowrc | 69.0 | 89.9 | 35.4 | 41.2 | 6.5 | 27.6 | 276 | 220 | 110.4 | 0.53 |
| ff_1v95_m40 | 74.9 | 91.6 | 39.6 | 39.1 | 3.9 | 20.8 | 395 | 235 | 81.6 | 0.75 |
| ff_1v95_m40_highrc | 90.5 | 91.6 | 62.1 | 63.0 | 5.6 | 20.9 | 395 | 235 | 81.6 | 0.75 |
| ff_1v70_85 | 71.4 | 83.3 | 38.3 | 39.8 | 3.5 | 30.5 | 125 | 243 | 52.0 | 0.74 |
| ff_1v70_85_highrc | 87.1 | 83.3 | 66.8 | 68.3 | 4.6 | 30.7 | 125 | 243 | 52.0 | 0.74 |
| sf_1v70_m40_lowrc | 71.0 | 92.7 | 41.0 | 38.3 | 0.4 | 8.1 | 126 | 168 | 88.7 | 0.35 |
| fs_1v70_m40_lowrc | 70.3 | 90.9 | 41.3 | 57.6 | **12.4** | 20.6 | 164 | 216 | 78.6 | 0.46 |

Every row holds at every crossing except slew_match at fs, 1.7 V, -40 C with low R and C. There
the rising slew is 21.6 V/us and the falling one 18.9 V/us, with 3.4 % overshoot on the falling
step. With slow PMOS at -40 C the P pair is only partly on over the lower half of the step, so
the two edges are not driven alike. The miss is listed in signoff/pending
(crossings:spec:slew_match) and is not mended yet. The top-branch headroom at ff, 1.7 V, 85 C
(52.0 mV) is the thinnest margin met.
