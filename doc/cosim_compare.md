# The sequencer co-simulated beside its transistors

cycle and wake simulate the sequencer as logic: its gate-level netlist in Icarus inside ngspice
(spice/sequencer_cosim.spice), every analog block as transistors and the pixel extracted. This record sets
those runs beside the same runs with the sequencer's transistors, at typical and fast_hot, where both run.
At slow_cold only the co-simulated run gives figures (doc/design_failures.md, "Two-cycle run stops at
slow_cold").

Runs, outside CI, each `signoff sim signoff/binwell.toml BENCH --corner CORNER` with the extracted pixel:

- transistor sequencer: commit d64412a, benches/cycle.py and benches/wake.sp of that commit, whose
  circuits are those of 99178e2 apart from the sequencer's view;
- co-simulated sequencer: commit 99178e2 (a worktree of it, with `make sequencer layout cosim`),
  benches/cycle.py and benches/wake.py.

## Two sample cycles at 400 nA (cycle)

| | typical, transistors | typical, co-simulated | fast_hot, transistors | fast_hot, co-simulated |
|---|---|---|---|---|
| count, cycle 1 / 2 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| residual, cycle 1 / 2, mV | 36.19 / 34.77 | 35.77 / 34.07 | 74.3 / 72.59 | 73.46 / 72.49 |
| decoded, cycle 1 / 2, nA | 399.83 / 399.76 | 399.81 / 399.72 | 399.69 / 399.6 | 399.65 / 399.6 |
| error, cycle 1 / 2, % | -0.0415 / -0.0602 | -0.0470 / -0.0695 | -0.0769 / -0.0994 | -0.0880 / -0.1007 |
| COL_MEM settling, second cycle, mV | 0.0085 | 0.0094 | 0.0075 | 0.0074 |
| reset pulse, ns | 11.73 | 11.74 | 11.15 | 11.18 |
| macro run, s (wall, beside other runs) | 1605 | 388 | 1584 | 358 |

The decoded currents differ by 0.02 to 0.05 nA (0.01 % of 400 nA) between the two views.

SAMPLE's rising edges, transistors / co-simulated / difference:

| | first cycle, signal | first cycle, reference | second cycle, signal | second cycle, reference |
|---|---|---|---|---|
| typical, us | 27.6038 / 27.6068 / +3.0 ns | 29.6038 / 29.6069 / +3.1 ns | 58.1038 / 58.1064 / +2.6 ns | 60.1038 / 60.1063 / +2.5 ns |
| fast_hot, us | 27.1034 / 27.1063 / +2.9 ns | 29.1034 / 29.1076 / +4.1 ns | 58.1034 / 58.1078 / +4.3 ns | 60.1034 / 60.1061 / +2.7 ns |

Each sample comes on the same clock edge in both views, 2.5 to 4.3 ns later when co-simulated. The
co-simulated path adds the input and output bridges (1 ns each, XSPICE's default) and a kit buffer after
each output; the split of the difference between them was not measured.

## Wake-up at 800 nA (wake)

| | typical, transistors | typical, co-simulated | fast_hot, transistors | fast_hot, co-simulated |
|---|---|---|---|---|
| WAKE to the pixel's reset release, us | 5.6016 | 5.605 | 5.1012 | 5.106 |
| WAKE to the first self-reset, us | 6.8708 | 6.875 | 6.3585 | 6.363 |
| run, s | 308 | 119 | 323 | 127 |

The wake-up time differs by 4 to 5 ns, the same edge delay. The co-simulated runs above ran beside four
other simulations; alone, the slow_cold wake-up run took 68 s.
