# bin-well

bin-well is a self-resetting photodiode pixel macro on IHP SG13G2 for a wearable optical heart-rate chip. An
in-pixel comparator watches the photodiode node (PD) against VREF, 0.9 V below the pixel supply. Each time PD
falls to VREF the pixel fires one reset pulse, which recharges PD through a PMOS switch and pumps one charge step
into a PMOS-capacitor analog memory (MEM). At the end of a 20 us exposure the count is read from MEM and the
residual from PD, both through source followers, and the two are decoded into a photocurrent. At 800 nA the
count reaches 15 at typical and slow_cold and 16 at fast_hot (the CI run named under Results, extracted pixel),
which extends the well by at least 20log10(m+1) = 24 dB, so the pulse survives direct sunlight. The technique
follows T. Anaxagoras et al., "High Dynamic Range Sensor Active Pixel Sensor" (sections 2 to 4).

The pixel, comparator, bias, shifters and followers run on VDDH (sg13_hv devices, 2.97 to 3.63 V). A synthesised
sequencer in kit standard cells runs on VDDL (1.08 to 1.32 V) behind a thick-oxide header that removes its supply
between samples.

```
 host: CLK (2 MHz), WAKE         board: VREF = VDDH - 0.9 V, VRSTM = 1.6 V (1 kohm, 1 nF at pad)
   |
 sleep_switch --VDDL_SW--> sequencer (sg13g2 cells) --5 lines--> level_shifter x5
   |  WAKE_H, RESET_N           SAMPLE, READY -> host        |  EN_LOOP RST_PIX RST_MEM SEL SINK_EN
   +--> bias --VBN_COMP VBN_STARVE VBP_STARVE VBP_PUMP VBN_SINK VBN_HOLD v
 pixel (drawn): PD --> comparator --> pulse_chain --> reset_counter (reset switch, pump, MEM)
                PD --> follower --> COL_PD     MEM --> follower --> COL_MEM  (column_sink on each)
```

VREF and VRSTM are references from the board. The benches model each as a source with 1 kohm of output
resistance, decoupled by 1 nF at the pad, then 1 ohm of bond wire and 1 pF of pad capacitance
(`benches/references.inc`); the macro needs no more than that from its board.

## Results

Every figure below is from the `.ci/run` of commit 2f371da in a clean clone with an empty HOME
(1975 s on 8 cores; `signoff run signoff/binwell.toml` took 1937 s of it and ended SIGNOFF PASS, with
nothing in `signoff/pending`). The Source column says how each run simulated the macro:
"extracted" means the pixel (comparator, pulse chain, reset counter, followers) came from its drawn and
extracted layout (capacitance only) and every other analog block from its schematic; "schematic" means
every block did; "co-simulated logic" means the sequencer ran as its gate-level netlist in Icarus inside
ngspice, and "transistor logic" that it ran as kit-cell transistors. signoff's own table says "met on the
schematic" for every analog row, the rows that include the extracted pixel too.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Whole macro, two cycles at 400 nA, decoded error | 5 % | 0.01576 % | 0.02132 % | 0.01303 % | extracted, co-simulated logic | cycle |
| Counted resets at 800 nA | 15 or more | 15 | 15 | 16 | extracted | count |
| Smallest memory step on COL_MEM | 30 mV or more | 64.7 mV | 53.81 mV | 75.07 mV | extracted | count |
| First and fifteenth steps (stretch) | 10 % | 0.3455 % | 0.6632 % | 0.06959 % | extracted | count |
| Photocurrent error, 10 to 800 nA, one calibration exposure | 3 % | 0.7851 % | 0.5816 % | 0.9451 % | extracted | sweep |
| Comparator input noise, .noise estimate | 0.6 mV | 0.07506 mV | | | schematic | noise |
| Trip-point sigma, 30 mismatch samples | 8 mV | 3.945 mV | | | extracted | trip |
| Integrating power at 800 nA | 14 uW | 13.61 uW | | | extracted, transistor logic | power |
| Sleep current at 800 nA | 50 nA | | | 2.452 nA | extracted, transistor logic | sleep |
| Wake-up to the first valid self-reset | 10 us | 6.844 us | 6.849 us | 6.337 us | extracted, co-simulated logic | wake |
| Bias start-up | 3 us | 2.392 us | 2.698 us | 2.104 us | extracted (pixel as the load) | startup |
| Channel mismatch, 8 dies, error at 10 and 800 nA; flagged reads | 3 %; 0 | 1.045 %; 0 | | | extracted | mismatch |
| Model against transistors, decoded 400 nA | 3 % | 0.01289 % | 0.01185 % | 0.01757 % | model against extracted | model |
| Sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL driving the channel model | logic |
| Sequencer setup and hold slack, routing violations | 0 or more, 0 | 48.32 ns, 0.0786 ns, 0 | | | flow | flow |

Rows of the project's own configuration, each holding a finding of the design review (`doc/design_review.rst`)
at the corners it concerns:

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Self-checking sequencer bench on the gate-level netlist, failures | 0 | 0 | | | gate level driving the channel model | logic |
| COL_MEM settling at the second cycle's signal sample (R9) | 1 mV | 0.002053 mV | 0.003668 mV | 0.000947 mV | extracted, co-simulated logic | cycle |
| COL_PD at the 10 nA exposure's signal sample against its settled level (R9a) | 1 mV | 0.1025 mV | 0.3321 mV | 0.1549 mV | extracted | sweep |
| Lowest VDDL_SW after release, host's 5 ns edges (R8) | 0.95 VDDL | 0.9845 | | 0.9764 | schematic, transistor logic | droop |
| Detector deassertions after release (R8) | 0 | 0 | | 0 | schematic, transistor logic | droop |
| EN_LOOP at the shifter, SAMPLE pulses (R8) | 19.9 to 20.1 us, 2 | 20.001 us, 2 | | 20.001 us, 2 | schematic, transistor logic | droop |
| Lowest VDDL_SW after release, 2 ns edges (R8) | 0.95 VDDL | | 0.9875 | | schematic, transistor logic | support_sleep |
| Lowest RESET_N after release; EN_LOOP at the shifter (R8) | 0.5 VDDL; 19.9 to 20.1 us | | 0.987; 20.001 us | | schematic, transistor logic | support_sleep |
| WAKE_H without VDDL; SAMPLE and READY in sleep (R5) | 0.1 V; 0.1 V | | 3.5e-09 V; 1.2e-05 V | | schematic, transistor logic | support_sleep |
| VDDH current after WAKE_H falls mid-pulse (R5) | 50 nA | 7.29 nA | 6.048 nA | 9.795 nA | extracted | wake_drop |
| Shifter output in sleep; shifter delay (R5) | 0.1 V; 10 ns | 8.1e-10 V; 1.529 ns | 9.1e-12 V; 1.924 ns | 1.3e-07 V; 1.384 ns | schematic | support_shifter |
| Comparator threshold margin (R1) | 0.5 V | 1.243 V | 1.146 V | 1.338 V | extracted | comparator_dc |
| Column sink current; COL_PD and COL_MEM settling (R9) | 5 uA; 1 mV | | 5.82 uA; 0.452 mV, 0.0164 mV | | extracted (pixel as the load) | support_sink |
| Memory capacitance, 1.6 V against 2.6 V (R14) | 0.9 | 0.9241 | 0.929 | 0.9188 | schematic | memory_cv |
| Bias and shifter sleep current (R12) | 2.5 nA each | | | 0.1867 nA, 0.5415 nA | schematic | support_leak |
| 15th crossing at 800 nA, nominal die (H1) | 19.0 us | | 18.78 us | | extracted | count |
| 15th crossing at 800 nA, latest of twelve mismatch dies; fewest resets (H1) | 19.5 us; 15 | | 18.93 us; 15 | | extracted | count_die |
| Smallest step of the model's memory-step table up to its count at 800 nA (nominal budget; guards the planted pump fault) | 36 mV | | 53.81 mV | | model, from extracted-pixel block runs | model |

The logic and flow rows have no analog corner. The logic bench is an Icarus simulation of the RTL and of the
gate-level netlist, each driving the real-number channel model (model/channel_model.sv) with the parameters of
a typical model bench run (model/channel_typical.params, written by `make model-params`): it checks every line
at every clock and decodes nine currents from 10 to 800 nA from the model's columns at SAMPLE, within 0.5 %.
The flow times its own slow and fast Liberty corners with a 5 % derate. Each drawn block (comparator,
follower, pulse_chain, reset_counter, pixel) also has its own configuration, DRC clean and LVS matched, with
one row on the block alone; all five ended SIGNOFF PASS in the same CI run. The planted faults (a short
comparator input pair, a missing tie via, an early signal sample, and the pump's current source at half width,
which moves the model's memory-step table) were each caught.

The model bench runs its own block runs of the channel at each corner (extracted pixel), writes the model's
parameter file into its run folder, runs the model in Icarus, and decodes the same 400 nA exposure from the
model and from the transistors. The model, its parameters and its long records (the full sweep, a heartbeat on
bright ambient light, mismatch dies) are in `doc/model.md`, and the datasheet is `doc/datasheet.md`.

The sequencer runs three ways. In the whole-macro runs that must work at every corner (cycle, wake) it is
co-simulated: its synthesised gate-level netlist with the kit's Verilog cell models runs in Icarus inside
ngspice, between one-threshold bridges loaded with the pin capacitance that the netlist puts on CLK (the six
counter flops and the clock gate) and on RESET_N (all 18 flops), and its outputs reach the
shifters through kit buffers on the switched supply, every analog block as transistors. Its transistors are
simulated in the power run (typical), in droop (typical and fast_hot, the host's 5 ns clock edges) and in
support_sleep (slow_cold, 2 ns edges, since with 5 ns edges ngspice stops there at a clock edge). At typical
and fast_hot, where both views run, they decoded the same current to within 0.05 nA and placed each SAMPLE edge
2.5 to 4.3 ns apart (`doc/cosim_compare.md`, before the clock gate and the bridges' 100 ps edge delay, which
moves the co-simulated edges about 0.9 ns earlier). While the pixel integrates, only the six counter flops see
the clock: the other twelve hold still behind one sg13g2_lgcp_1.

The trip-point sigma was 5.77 mV in the CI run of 9ebe6a0, 3.47 mV in that of 9a21cc4 with no change to the
comparator, and is 3.95 mV here with the comparator's input pair unchanged and its tail, the bias core and the
sequencer changed. The fixed seeds give each device its draw in the order of the netlist, so any change deals
every die again: a copy of 53c09e5 with one more NMOS in the bias block, all four terminals on VSS, gave 5.18 mV
(`signoff sim signoff/binwell.toml trip --corner typical`, extracted pixel). Thirty samples fix a sigma only to
about 13 %, and a run during the sizing gave 4.18 mV (`doc/pixel_sizing.md`).

Other figures from the same run (extracted pixel): dead time t_d at 800 nA 73.7, 84.24 and 63.7 ns (cycle bench), 15th
crossing at 18.69, 18.78 and 18.62 us, top MEM level 2.73, 2.54 and 3.00 V (typical, slow_cold, fast_hot);
C_pd 1.03 pF. The hand estimate of the comparator noise from the sampling-plus-slewing equations is 0.166 mV
against the .noise estimate of 0.075 mV (schematic; the reasons for the difference are in `doc/datasheet.md`). The sweep's 10 nA point reads
+0.79, +0.58 and +0.95 %; the model reads it +0.10 to +0.15 %, the dark current, and PD itself moves about
0.5 % more than its photocharge between the two reads (`doc/model.md`).

Run outside CI and recorded: `make crossings` (`doc/crossings.md`, at 462c29d, schematic; every block bench
gives its figures at the four crossings of the ranges, with 16 counted resets at each on the schematic),
`make runt` (`doc/runt.md`, at 462c29d and 1755ce8 with the same circuits, schematic; 0 unflagged bad reads
and 0 runt pulses at the three corners), the co-simulated sequencer beside its transistors
(`doc/cosim_compare.md`, at d64412a and 99178e2, extracted pixel), and `make dies` and `make attribution`
(`doc/count_margin.md`: 30 dies at slow_cold and typical at fed389c and 0aae3ab; the dead time's attribution
at fed389c; the power of each lever).

## Use

Two commands do all the set-up on a fresh machine (they install the Python package and its test dependencies
with pip, and build the sequencer netlist, its co-simulated view and the pixel layout):

| Command | What it does |
|---|---|
| `make cycle` | The main job: two sample cycles of the whole macro at the typical corner, decoded, printing count, residual and photocurrent of each cycle |
| `make test` | The tests: pytest over the decode, measurement and flow-report code, then the sequencer's Icarus benches on the RTL and on the gate-level netlist |
| `make layout` | Draws the pixel core into build/gds/ (a few seconds); `make cycle` and `.ci/run` run it |
| `make cosim` | Compiles the sequencer's gate-level netlist with the kit's Verilog cell models for the co-simulated runs; `make cycle` and `.ci/run` run it |
| `make dies` | Outside CI: 30 fixed-seed mismatch dies of the channel at slow_cold and typical, one 800 nA exposure each, with every die's count, dead time and 15th crossing and their spread (about 10 minutes a corner) |
| `make attribution` | Outside CI: the dead time's sensitivity to each device's threshold mismatch at slow_cold, extracted pixel (254 runs, about 7500 s of CPU over six processes) |
| `make model-blocks` | Outside CI: the model bench at each corner (its block runs, the parameter file, the model against the transistors at 400 nA), about 5 minutes with the three corners side by side |
| `make model-sweep`, `make model-ppg` | Outside CI, after `make model-blocks`: the model's sweep of 60 currents and its heartbeat record at each corner, into build/model (about 1 and 4 minutes) |
| `make model-dies-blocks`, `make model-dies` | Outside CI: the model bench on eight fixed-seed mismatch dies at typical (about 8 minutes), then each die's model over the range |
| `make model-params` | Writes model/channel_typical.params, which the logic bench reads, from the last `make model-blocks` |
| `make datasheet` | The rows table of doc/datasheet.md and its plots, from build/signoff/binwell (a `signoff run`) and build/model |

`.ci/run` runs `make test`, draws the pixel, compiles the co-simulated sequencer, and then `signoff run` on each
configuration in `signoff/`, the drawn blocks' beside the whole macro's (32.9 minutes on 8 cores in the run named under Results). The commands need PDK_ROOT (the kits) and FLOW_HOME (OpenROAD-flow-scripts). `make cycle` runs the
block runs of the decode's calibration beside one ngspice process of 62.5 simulated microseconds with the
extracted pixel and the sequencer co-simulated in Icarus, about 10 minutes.

The project needs the sign-off command `signoff`. `signoff run signoff/binwell.toml` runs every bench at the
corners that its rows name (typical, slow_cold and fast_hot) and holds each figure to the specification; the
other configurations in `signoff/` judge the drawn blocks (DRC, LVS and one row each). The last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, with its reason; SIGNOFF FAIL means that something failed that is not listed there. While
designing, `signoff sim signoff/binwell.toml BENCH --corner typical` runs one bench at one corner. The project
also needs ngspice 45 with its Icarus co-simulation library (d_cosim, ivlng), Yosys, Icarus Verilog,
OpenROAD-flow-scripts with the ihp-sg13g2 platform, and Python 3.11 with numpy, scipy, matplotlib and pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks, the pixel, channel and macro levels above them, and the macro's view with the sequencer co-simulated (`macro_cosim`, `sequencer_cosim`) |
| `rtl/`, `tb/` | The sequencer in SystemVerilog, its wrapper for co-simulation, its self-checking bench around the channel model, its reset bench, and the model's sample-cycle bench |
| `model/` | The real-number channel model in SystemVerilog and the parameter file of a typical run that the logic bench reads |
| `scripts/`, `mk/`, `flow/` | Sequencer synthesis to a SPICE netlist of kit cells, the model's records, the datasheet's generator, make fragments, the OpenROAD flow |
| `benches/` | ngspice decks and the Python command benches (cycle, wake, count, count_die, sweep, mismatch, model, droop, wake_drop, td_attribution) |
| `binwell/` | Decode, waveform measurements, noise integration, ngspice runner, channel stimulus, and the model's parameters, runs and records |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet and its plots, the channel model and its records, design review table, design failures, sizing notes, the recorded runs outside CI (crossings, runt, the co-simulated sequencer beside its transistors, the count margin over mismatch) |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDH, VDDL, VSS | supply | | pixel 3.3 V, sequencer 1.2 V, ground |
| CLK | in | VDDL | 2 MHz from the host, may run or stop in sleep |
| WAKE | in | VDDL | high to sample, low to sleep from any state |
| VREF, VRSTM | in | VDDH | trip reference (VDDH - 0.9 V), memory reset level (1.6 V) |
| PD | inout | VDDH | photodiode cathode |
| COL_PD, COL_MEM | out | VDDH | residual and memory columns, 1 pF each in the benches |
| SAMPLE | out | VDDL | one pulse for each column read; its rising edge is the sampling instant |
| READY | out | VDDL | high once the cycle is done, low in sleep |

A sample cycle runs SLEEP, SETTLE (6 cycles), RESET (1), INTEGRATE (40 cycles, 20 us) and READ, then holds READY.
In READ the columns settle for one cycle, SAMPLE marks the signal read, the reset, SEL and the sinks stay
unchanged for one more cycle, PD and MEM are reset together for one cycle and released, and SAMPLE marks the
reference read one cycle (t_rr = 0.5 us) after the release. T_s, from the release that starts the exposure to
the signal sample, is 20.5 us. WAKE low returns the macro to sleep from any state.

The decode is

    I_ph = (m Q_th + C_pd dV) / (T_s - t_rr - m t_d(I_ph))

with the count m from the memory read against a step table, the residual dV from the two PD reads through the
inverse follower transfer, and C_pd, Q_th, t_d (at three ramp slopes), the step table and the follower transfer
from block runs of the channel at the same corner.
