# Count margin over mismatch

The pixel must count 15 wells at 800 nA on every die, and slow_cold is where that is tightest. The 15th
crossing of VREF comes at 15 Q_th/I + 14 t_d after the release, with Q_th/I = 1.1735 us at slow_cold on the
extracted pixel (938.5 fC), and its pulse about t_d - 12 ns later. A die whose 15th pulse falls after EN_LOOP
does (20 us) counts 14, which happens once t_d passes about 161 ns. We hold the margin on the 15th crossing:

- the nominal die's 15th crossing at slow_cold within 19.0 us (row count_margin), which is t_d within 100 ns;
- every one of twelve fixed-seed mismatch dies at slow_cold within 19.5 us (row count_margin_dies), with
  every die counting 15 (row count_dies);
- outside CI, mean + 3 sigma of 30 fixed-seed dies within 19.5 us (135 ns of dead time), with sigma taken 15 %
  high for its own sampling error (`make dies`).

Fixed seeds deal each device its draw in netlist order, so a resized or redrawn device deals every die
again. Runs before and after a change are compared as distributions, never die by die.

## The second cut fails

Commit fed389c (the circuit of 087f5f4 with these rows), extracted pixel, 800 nA, slow_cold:

| Check | Figure | Limit |
|---|---|---|
| count_margin, nominal die | 19.36 us | 19.0 us |
| count_margin_dies, seeds 1 to 12 | die 2 has no 15th crossing in the exposure; dies 4, 8, 9 at 19.71, 19.61, 19.62 us | 19.5 us |
| count_dies, seeds 1 to 12 | 14 (die 2) | 15 |

The dies are the first twelve of the 30-seed run below (`signoff sim signoff/count/count.toml count_die
--corner slow_cold --samples 30`), so the twelve-die row sees the same dies.

## Thirty dies

`make dies` prints every die's count m, dead time and 15th crossing, and their spread; the summary lines are
below, all on the extracted pixel at 800 nA. The 15th crossing has no spread where a die has none in the
exposure. Mean + 3 sigma uses sigma x 1.15. The runs of fed389c at slow_cold and of 0aae3ab at slow_cold were
started by hand with the target's command (`signoff sim signoff/count/count.toml count_die --corner slow_cold
--samples 30`) and summarised with `python3 -m binwell.dies`; 0aae3ab's circuit ran from the working tree of
6324bd4 before it was committed, with the same spice/ and layout/. The 15th crossing follows 15 Q_th/I + 14 t_d
on every die, and Q_th spreads by under 0.5 fC.

| Run | Corner | m, fewest | t_d mean, ns | t_d sigma, ns | t_d mean + 3 sigma, ns | t_d worst, ns | t15 mean + 3 sigma, us | t15 worst, us |
|---|---|---|---|---|---|---|---|---|
| fed389c | slow_cold | 14 (die 2) | 127.1 | 15.6 | 180.9 | 179 | not given (die 2 has none); 20.1 from t_d | none (die 2) |
| fed389c | typical | 15 | 106.0 | 10.8 | 143.5 | 137.9 | 19.67 | 19.59 |
| 0aae3ab | slow_cold | 15 (28 dies; 2 count 16) | 84.6 | 6.28 | 106.3 | 96.4 | 19.09 | 18.95 |
| 0aae3ab | typical | 15 (16 dies; 14 count 16) | 73.9 | 5.82 | 94.0 | 85.2 | 18.98 | 18.86 |

## Where the spread comes from

`make attribution` shifts the gate of each MOS device of the comparator, bias, pulse chain and reset counter
by one sigma of its threshold (the kit's mismatch coefficient over the root of W L) up and down, one run each,
on the extracted pixel at slow_cold, and takes half the difference of the first reset's dead time. The runs
hold their largest step to 1 ns, because the trip falls within one step and 10 ns steps moved t_d by 12 ns
between runs that differed by a fraction of a mV.

Run of fed389c's circuit, slow_cold, extracted pixel (`make attribution`, 127 devices, 254 shifted runs, 7499 s
of CPU). The nominal first reset has t_d = 125.3 ns, the same as the mean of the fifteen resets in the count bench.

| Group | Devices | Sigma of t_d, ns |
|---|---|---|
| Tail reference | bias XM1 (1u/2u), -9.89 ns a sigma | 9.88 |
| Bias core pair | bias XM2 +2.57, XM3 -3.11, XM4 +3.11 | 5.10 |
| Input pair | comparator XM1 -3.19, XM2 +3.20 | 4.52 |
| Mirror | comparator XM3 -3.19, XM4 +3.21 | 4.52 |
| Tail | comparator XM5 (1.5u/2u) +3.91 | 3.91 |
| Second stage and inverter | comparator XM6 -0.49, the rest under 0.13 | 0.51 |
| Pulse chain | 65 devices, none over 0.09 | 0.10 |
| Reset counter, starving reference, the rest | | under 0.01 |
| All, root sum of squares | | 13.4 |

The 30 dies spread t_d with a sigma of 15.6 ns, against 13.4 ns from the sum of the shifts. The difference is
within the sampling error of 30 dies (about 13 %), and the dead time grows faster than linearly on the slow
side (die 2 at 179 ns).

- Bias XM1 counts twice: it is the tail mirror's reference, and half of the beta multiplier's pair, whose
  current moves by the pair's threshold difference over I R (about 40 mV). It is also the smallest device in
  the chain.
- The pair and mirror move the trip point (1.28 ns a mV of ramp at 800 nA), which no tail current changes.
  Their 6.4 ns is the floor of the spread. More area there loads PD (0.915 fC a fF on Q_th) or slows OUT1.
- Everything after the first stage is digital and adds no spread worth counting.

## The fix

Matching area went where the attribution points, into the tail's reference, and speed came from tail current:

| Device | Second cut | Now | Reason |
|---|---|---|---|
| bias XM1 | 1u/2u | 2u/4u | four times the area at the same W/L, so VBN_COMP and every mirror off it hold |
| bias XM2 | 4u/2u, 4 fingers | 8u/4u, 4 fingers | keeps K = 4 at the same length as XM1 |
| comparator XM5 | 1.5u/2u (1.5 units) | 7u/4u (3.5 units) | the reference's length, so the ratio and its matching hold |

The pixel was drawn again around the longer tail (125.71 x 39.73 um; `signoff run signoff/pixel.toml`: DRC
clean, LVS matched, SIGNOFF PASS). OUT1 gained 0.5 fF and TAIL 0.8 fF; PD lost 0.3 fF. The pair and mirror are
placed as before.

On the extracted pixel at slow_cold (`signoff sim signoff/binwell.toml count --corner slow_cold`, working tree of
fed389c with the new sizes, before the short-net layout) the nominal die's t_d is 88.1 ns and its 15th crossing
18.84 us. Bias start-up at slow_cold went from 2.34 to 2.70 us against the 3 us limit (the four-times larger
gates on VBN_COMP); the column sink gives 6.54 uA at slow_cold against 5 uA. The pair and mirror, which the change
leaves as they were, gave 6.4 ns in the attribution of the second cut, and the 30 dies now spread by 6.3 ns,
so they set nearly all of what is left. The attribution was not run again on the new sizes.

## Power

One lever at a time, `signoff sim signoff/binwell.toml power --corner typical`, extracted pixel, transistor
sequencer:

| Step | Commit | VDDH, uW | VDDL, uW | Integrating power, uW |
|---|---|---|---|---|
| Second cut | 087f5f4 | 11.966 | 1.987 | 13.953 |
| Clock of the 12 held flops gated by one sg13g2_lgcp_1 | 2c68fe2 (alone) | 11.965 | 0.981 | 12.946 |
| PULSE, Q and PUMP drawn short, 109.1 to 42.5 fF (pixel wiring 374.9 to 316.5 fF) | 5723aca (alone) | 10.856 | 1.988 | 12.844 |
| All three, with the tail at 3.5 units and the core pair at 4 um | a2967eb | 12.626 | 0.985 | 13.611 |

The levers are the differences: gating -1.006 uW, short nets -1.110 uW, and the tail's two more units and the
core change +1.770 uW. Their sum, 13.607 uW, is within 0.004 uW of the run with all three. The kit's Liberty
gave 1.1 to 1.25 uW for the gating, and the plan 0.45 uW for the short nets; the redraw also took about 30 fF
off the other switching nets (TRIP_B, DONE_B, CLR, PUMP_B, TRIP_BB).

## In CI

The `.ci/run` of 33832de (1646 s, extracted pixel) holds the rows at slow_cold: the nominal die's 15th
crossing at 18.78 us (t_d 84.25 ns), the latest of the twelve dies at 18.93 us, the fewest resets 15 (one die
counts 16). t_d is 73.7 and 63.7 ns at typical and fast_hot, where the nominal die counts 15 and 16. The
integrating power reads 13.61 uW and the bias start-up 2.69 us at slow_cold. The sink bench's COL_PD settling
at slow_cold moved from 0.809 to 0.989 mV against its 1 mV limit, with the longer tail and the redrawn pixel as
its load; it is met, with little left.
