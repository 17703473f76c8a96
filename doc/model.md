# Channel model

The channel model (model/channel_model.sv) is a real-number SystemVerilog model of one pixel with its sinks,
bias and shifters, as the sequencer sees it. It runs in Icarus, reads its parameters at time zero from the file
named by +channel_params, and has the channel's lines as ports (WAKE, EN_LOOP, RST_PIX, RST_MEM, SEL, SINK_EN),
the photocurrent I_PH as a real input, and PD, MEM, COL_PD, COL_MEM and the count as outputs. It is event
driven: the time of each trip is solved from the ramp, so a whole exposure costs a few hundred events.

## Equations

| Part | Model |
|---|---|
| Photodiode | PD falls at (I_PH + I_dark) / C_pd from its last release. Above VDDH it also leaks towards VDDH at k (PD - VDDH), so a ramp that starts there begins as an exponential. RST_PIX holds PD at VDDH, and its release leaves PD at the global release level. |
| Comparator | Trips when PD reaches VREF + V_os. |
| Pulse | Starts t_c(I) + C_pd V_os / I after the trip, only if EN_LOOP is still high then. A pulse that has started ends. |
| Reset | t_d(I) + C_pd V_os / I after the trip PD is back at its self-reset release level, VREF + Q_th / C_pd, and MEM one level up its table. |
| Memory | RST_MEM sets level 0; the levels are MEM's own, past the table's top it goes on with the last step. |
| Followers | COL_PD and COL_MEM are the PD and MEM followers' static transfers while SEL and the sinks are on, else 0 V. |

t_c and t_d are timed from PD's crossing of VREF, interpolated in log(I) between three currents and held flat
beyond them, as the decode does. From a trip at VREF + V_os the ramp takes C_pd V_os / I more to the crossing,
so the model adds that at its own current, and each reset takes Q_th + I t_d(I) at every current. A negative
offset at a low current can leave less than nothing (for -8 mV, below about 53 nA, under the flat-held t_d),
and the model then holds the delay at zero.

## Parameters and their block runs

The model bench (benches/model.py, bench model in signoff/parts/model.toml) runs the channel's block runs at
the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the extracted pixel, writes
channel_model.params into its run folder and runs the model from it. Nothing comes from another bench or
corner.

| Parameter | Block run | Taken as |
|---|---|---|
| C_pd | 100, 400 and 800 nA exposures, loop on, columns off | slope of the first ramp, 20 to 80 % of its drop, of the 400 nA run |
| V_os | PD driven through VREF at about 2.7 mV/us, loop off | PD less VREF where TRIP_B falls |
| Q_th | the same three exposures | charge from a release to the crossing of VREF (400 nA run) |
| t_d(I), t_c(I) | the same three exposures | crossing of VREF to the next release, and to the start of its pulse |
| Memory table | 800 nA for 26 us, columns off | MEM before each crossing, and at the end |
| MEM follower | 800 nA for 30 us, columns on throughout | MEM against COL_MEM at each level |
| PD follower | PD driven down from VDDH + 0.2 V, SEL and sink on | COL_PD against PD |
| Release level, k | a dark exposure with the read sequence | PD at the reference sample; PD's drift over the exposure less the dark current, over its mean height above VDDH |

Both readers of the parameter file (binwell/model.py and the model itself) stop on a value outside its
plausible range in SI units, a table out of order, or a pulse that would start after its release. The block
runs' Q_th and C_pd include the pixel's own loads
(the comparator's input, the followers' gates, the reset switch's drain), since they are taken from PD's ramp.

What the model leaves out:

- The columns settle at once, and the read moves nothing. In the transistors COL_PD is within 0.33 mV of its
  settled level at the signal sample (row column_settling_pd), and PD moves 0.50 to 0.54 % more between the
  two samples than its photocharge at 10 nA (sweep bench at the three corners, fa81ca2), so the transistors
  read 10 nA 0.5 to 0.8 % higher than the model. Level 0 of each step table is the memory read of its own dark exposure,
  the transistors' or the model's, and the residual takes no term from it.
- Noise. ngspice's devices are silent in transient and so is the model; the PPG record puts the light's shot
  noise into the stimulus instead.
- The comparator's input capacitance grows by about 0.7 % in the last 0.1 V before the trip (the ramp's
  effective capacitance at 100 nA, fast_hot). It is inside Q_th, which is measured to the crossing.

## Against the transistors (CI)

The model bench decodes the same 400 nA exposure from the transistors (extracted pixel) and from the model,
each with the calibration of the same block runs. Row model_agreement holds the two within 3 %; the model's
memory steps on COL_MEM up to its count at 800 nA are held at slow_cold to 36 mV, the readout's budget for
the nominal die, by row model_memory_step, which the planted fault pump_source_half_width (the pump's current source at half width, redrawn and
extracted) leaves at 30.17 mV (`signoff sim` of the model bench at slow_cold on a patched copy of fa81ca2).

| Run of fa81ca2 (make model-blocks) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Decoded at 400 nA, transistors (extracted pixel) | -0.0104 % | -0.0093 % | -0.0146 % |
| Decoded at 400 nA, model | +0.0025 % | +0.0025 % | +0.0030 % |
| model.error_pct, model against transistors | 0.0129 % | 0.0119 % | 0.0176 % |
| Count at 800 nA, model and transistors | 15, 15 | 15, 15 | 16, 16 |
| Smallest step on COL_MEM, model | 64.7 mV | 53.81 mV | 75.86 mV |
| Trip offset V_os | -0.51 mV | -0.80 mV | -0.13 mV |
| Leak above VDDH, k | 0.59 nA/V | 0.62 nA/V | 7.94 nA/V |
| CPU time of the bench | 381 s | 380 s | 383 s |

The CI run's own figures are in the README and the datasheet.

## Records

The records below were made at fa81ca2, on the block runs of the table above.

These run outside CI from the run folders of `make model-blocks` (one model bench a corner), which
`make model-sweep` and `make model-ppg` read; `make model-dies-blocks` and `make model-dies` do the same for
fixed-seed mismatch dies at typical. scripts/model_records.py writes each record as CSV into build/model.

### Full sweep

Sixty currents from 10 to 800 nA, log spaced, each one sample cycle of the model, decoded with the model's
calibration and one gain calibration at 500 nA, as the transistor sweep is (`make model-sweep`, blocks of
fa81ca2).

| Corner | Calibration count, step scale, Q_th | Worst error | At 10 nA | At 800 nA | Count at 800 nA, model and transistors |
|---|---|---|---|---|---|
| typical | 10, 1.0000, 941.75 fC | +0.103 % at 10 nA | +0.103 % | -0.001 % | 15, 15 |
| slow_cold | 10, 1.0000, 938.64 fC | +0.102 % at 10 nA | +0.102 % | -0.001 % | 15, 15 |
| fast_hot | 10, 1.0000, 945.25 fC | +0.151 % at 10 nA | +0.151 % | -0.001 % | 16, 16 |

The worst point is the 10 pA of dark current, which the decode counts as photocurrent (0.1 % of 10 nA), and at
fast_hot PD's leak above VDDH as well. The transistor sweep in CI has eight of these currents, and reads 10 nA
0.5 to 0.8 % higher than the model, for the reason under "What the model leaves out".

### Dynamic range

The count at 800 nA is 15 at typical and slow_cold and 16 at fast_hot on the transistors, in CI and in the
model bench above, so the range gained is 20log10(m + 1) = 24.08 dB (24.61 dB at fast_hot). Against one
well of a plain 3T pixel with the same swing, which fills at Q_th / 20 us, about 47 nA, 800 nA is 24.60,
24.63 and 24.57 dB up. The model's count against current over the sweep is in the datasheet.

### PPG record

A heartbeat of 6 nA peak to peak (1 %) at 1.2 Hz on 600 nA of ambient light, sampled at 100 Hz for 5 s, the
light's shot noise over each 20 us exposure added with seed 1. Each sample is one sample cycle of the model,
decoded as in the sweep (`make model-ppg`, blocks of fa81ca2). The pulse amplitude is the peak to peak of a
least-squares fit of a constant, the heart rate and its second harmonic.

| Corner | Amplitude decoded (set 6.0000 nA; 6.0057 nA in the noisy light) | Against the set amplitude | Against the light's | Rms error against the light | Count |
|---|---|---|---|---|---|
| typical | 6.0057 nA | +0.10 % | +0.000 % | 2.0 pA | 12 |
| slow_cold | 6.0057 nA | +0.09 % | -0.001 % | 2.0 pA | 12 |
| fast_hot | 6.0057 nA | +0.10 % | -0.000 % | 2.5 pA | 12 |

The decoded samples follow the light to within 0.0004 % each. A plain 3T pixel with the same well saturates at
47.1 nA (typical) and reads no pulse at all.

### Mismatch dies

Eight fixed-seed mismatch dies at typical (seeds 1 to 8, as the channel mismatch bench), each from its own
model bench: its own block runs on its own die, so its own C_pd, V_os, Q_th, t_d, t_c, tables and leak
(`make model-dies-blocks`, at fa81ca2). Each die's model then runs 24 currents from 10 to 800 nA and is
decoded as a die in production: the nominal calibration of the typical blocks above, level 0 of the step
table from the die's own dark cycle, and one gain calibration at 500 nA (`make model-dies`).

| Die | Worst error | Count at 800 nA | Step scale | Fitted Q_th | V_os |
|---|---|---|---|---|---|
| 1 | +0.260 % at 10 nA | 16 | 0.9917 | 940.98 fC | +1.38 mV |
| 2 | +0.340 % at 55.6 nA | 15 | 1.0308 | 946.43 fC | -7.87 mV |
| 3 | -0.479 % at 55.6 nA | 16 | 1.0189 | 930.62 fC | +0.35 mV |
| 4 | -0.197 % at 55.6 nA | 16 | 0.9931 | 937.68 fC | -6.41 mV |
| 5 | +0.062 % at 10 nA | 15 | 1.0424 | 941.73 fC | -8.39 mV |
| 6 | +0.260 % at 10 nA | 16 | 0.9982 | 936.69 fC | -2.46 mV |
| 7 | +0.363 % at 10 nA | 15 | 0.9694 | 945.46 fC | +5.45 mV |
| 8 | +0.272 % at 55.6 nA | 15 | 0.9870 | 947.32 fC | -3.79 mV |

Every die decodes the whole range within 0.48 %, against 3 %, and none is flagged. The worst points are at
10 nA, where the dark current and the die's leak show, or just above the first self-reset (55.6 nA, m = 1).
Die 3 (+0.35 mV) reads -0.48 % there; its cause was not separated. On the same dies the model bench put the
model within 0.005 to 0.017 % of the transistors at 400 nA, and the transistors counted 15 or 16 at 800 nA as
the model did.
