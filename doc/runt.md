# Runt pulses at the end of the exposure

This record is written by `benches/runt.py record` after `make runt RUNT_CORNER=<corner>`, at commit d7f0e32. It is not edited by hand.

EN_LOOP enables the pixel's reset loop for exactly 40 clock cycles and gates only the set of the pulse latch, whose clear comes from the end of the starved delay chain. A comparator trip that comes as EN_LOOP falls can leave a runt pulse, with part of a memory step and part of a reset of PD (review finding R15). The decode flags a memory read more than a quarter step from a table level.

The `runt` bench of `signoff/runt/runt.toml` steps the photocurrent near 800 nA so that the last crossing of VREF slides across EN_LOOP's fall. It calibrates the die as the sweep bench does (block runs, then the 500 nA exposure), brackets the current at which the count changes by one to 0.1 ns of crossing time, and then runs 21 points 0.2 ns apart and 4 coarser points about it. Every run goes through the full read sequence and is decoded with the die's calibration. The bracketing runs are decoded and judged too.

Every read must be decoded within the linearity limit or flagged, and every read that is not flagged must lie within the table limit of its level:

| Figure | Meaning | Limit |
|---|---|---|
| unflagged_bad | reads decoded more than 3 % from the true current | 0 |
| mem_off_table_mv | worst distance of a read that is not flagged from its table level | 5 mV |

## Results

Every run is on the schematic, with the corner's models and supplies.

| | typical |
|---|---|
| Source | d7f0e32, spice/ as committed |
| Target crossing | 16 |
| Flip current (nA) | 787.925555 |
| Crossing to fall at the flip (ns) | -51.44 |
| Bracket (ns) | 0.0667 |
| Crossing against current, fit residual (ns) | 0.011 |
| Bracketing runs | 14 |
| Points | 39 |
| worst_error_pct | 0.03877 |
| flagged | 0 |
| unflagged_bad | 0 |
| mem_off_table_mv | 1.14 |
| Runt pulses | 0 |
| Count changes, by crossing | 1 |
| Failed runs | 0 |
| R15 | met |

## Points at typical

The crossing is PD's crossing of VREF that the search aimed at, less EN_LOOP's fall inside the channel. A runt is a last pulse shorter than 0.8 of the others or an excursion of PULSE that stays below half of VDDH.

| Current (nA) | Crossing to fall (ns) | Pulses | Last pulse to fall (ns) | Last pulse (ns) | Runt | From level (mV) | Quarter steps | m | Decode |
|---|---|---|---|---|---|---|---|---|---|
| 786.677554 | -20.74 | 15 | -1221.00 | 6.8 | no | +0.47 | 0.04 | 15 | -0.0343 % |
| 787.112119 | -31.43 | 15 | -1231.03 | 6.8 | no | +0.51 | 0.05 | 15 | -0.0348 % |
| 787.504283 | -41.08 | 15 | -1240.08 | 6.8 | no | +0.54 | 0.05 | 15 | -0.0353 % |
| 787.722196 | -46.43 | 15 | -1245.10 | 6.8 | no | +0.54 | 0.05 | 15 | -0.0355 % |
| 787.844212 | -49.44 | 15 | -1247.93 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.852346 | -49.64 | 15 | -1248.12 | 6.8 | no | +0.57 | 0.05 | 15 | -0.0356 % |
| 787.860480 | -49.84 | 15 | -1248.31 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.868615 | -50.04 | 15 | -1248.50 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.876749 | -50.24 | 15 | -1248.69 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.880816 | -50.36 | 15 | -1248.79 | 6.8 | no | +0.59 | 0.05 | 15 | -0.0355 % |
| 787.884884 | -50.44 | 15 | -1248.88 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.893018 | -50.65 | 15 | -1249.06 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.901152 | -50.86 | 15 | -1249.26 | 6.8 | no | +0.59 | 0.05 | 15 | -0.0356 % |
| 787.909287 | -51.04 | 15 | -1249.43 | 6.8 | no | +0.57 | 0.05 | 15 | -0.0357 % |
| 787.917421 | -51.25 | 15 | -1249.63 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.921488 | -51.35 | 15 | -1249.72 | 6.8 | no | +0.58 | 0.05 | 15 | -0.0356 % |
| 787.924200 | -51.42 | 15 | -1249.79 | 6.8 | no | +0.64 | 0.06 | 15 | -0.036 % |
| 787.925555 | -51.45 | 16 | +0.70 | 6.8 | no | -0.09 | 0.01 | 16 | -0.0349 % |
| 787.926911 | -51.48 | 16 | +0.65 | 6.8 | no | -0.64 | 0.06 | 16 | -0.0347 % |
| 787.929623 | -51.55 | 16 | +0.57 | 6.8 | no | -1.10 | 0.10 | 16 | -0.0346 % |
| 787.933690 | -51.65 | 16 | +0.48 | 6.8 | no | -1.14 | 0.11 | 16 | -0.0346 % |
| 787.937757 | -51.75 | 16 | +0.38 | 6.8 | no | -1.05 | 0.10 | 16 | -0.0347 % |
| 787.941824 | -51.84 | 16 | +0.29 | 6.8 | no | -1.01 | 0.09 | 16 | -0.0347 % |
| 787.945891 | -51.94 | 16 | +0.19 | 6.8 | no | -1.00 | 0.09 | 16 | -0.0347 % |
| 787.949958 | -52.04 | 16 | +0.09 | 6.8 | no | -1.00 | 0.09 | 16 | -0.0348 % |
| 787.954026 | -52.15 | 16 | -0.02 | 6.8 | no | -0.99 | 0.09 | 16 | -0.0348 % |
| 787.958093 | -52.25 | 16 | -0.13 | 6.8 | no | -0.97 | 0.09 | 16 | -0.0347 % |
| 787.962160 | -52.35 | 16 | -0.22 | 6.8 | no | -0.99 | 0.09 | 16 | -0.0348 % |
| 787.966227 | -52.43 | 16 | -0.31 | 6.8 | no | -1.00 | 0.09 | 16 | -0.0349 % |
| 787.974362 | -52.65 | 16 | -0.53 | 6.8 | no | -0.99 | 0.09 | 16 | -0.0349 % |
| 787.982496 | -52.86 | 16 | -0.73 | 6.8 | no | -0.97 | 0.09 | 16 | -0.0349 % |
| 787.990630 | -53.04 | 16 | -0.91 | 6.8 | no | -0.97 | 0.09 | 16 | -0.035 % |
| 787.998765 | -53.25 | 16 | -1.12 | 6.8 | no | -0.96 | 0.09 | 16 | -0.035 % |
| 788.002832 | -53.35 | 16 | -1.22 | 6.8 | no | -0.96 | 0.09 | 16 | -0.0351 % |
| 788.006899 | -53.44 | 16 | -1.31 | 6.8 | no | -0.96 | 0.09 | 16 | -0.0351 % |
| 788.128914 | -56.44 | 16 | -4.32 | 6.8 | no | -0.87 | 0.08 | 16 | -0.0388 % |
| 788.331012 | -61.40 | 16 | -9.29 | 6.8 | no | -0.81 | 0.07 | 16 | -0.0254 % |
| 788.738992 | -71.44 | 16 | -19.33 | 6.8 | no | -0.85 | 0.08 | 16 | -0.0254 % |
| 789.157741 | -81.72 | 16 | -29.62 | 6.8 | no | -0.82 | 0.08 | 16 | -0.0255 % |

Taken in order of the crossing, the count changes once, between crossings at -51.42 and -51.45 ns from the fall.
