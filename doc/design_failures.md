# Design failures

Each failure met while bringing up the first cut, with its cause and the fix that went in. The runs were
`signoff sim` on the schematic at the corner named, or plain ngspice runs of one block during sizing.

## Pixel

**Delay node clamped at a diode drop.** The starved delay chain never cleared the pulse latch, so the reset
switch and the pump stayed on. The PMOS delay capacitors had their drain on the delay node and their well at
ground, which forward-biases the drain junction at about 0.5 V. Fix: the delay node drives the gate and the
drain, source and well go to VSS, which is the accumulation-mode capacitor we meant.

**Bursts of reset pulses.** Each crossing fired one whole pulse and then five short ones about 5 ns apart,
adding six memory steps. The comparator takes longer to let go than the pulse lasts, so the latch was set again
as soon as the clear ended. Fix: the set is armed again only once the comparator output has returned (an arming
latch cleared by the pulse), so every crossing gives exactly one pulse whatever the comparator's recovery time.

**Slow comparator.** The dead time t_d was 116 ns at 800 nA (typical), of which about 87 ns was comparator delay.
The mirror devices (2u/4u) put a 7 MHz pole at the mirror node, and the second stage's 1u/4u gate loaded OUT1
with 18 fF. Fix: mirror 2u/1u and second-stage PMOS 2u/0.5u. With the later cut of the tail to 0.75 uA, t_d is
84 ns at 800 nA and the 15th crossing comes at 18.6 us (typical).

**Crowbar current after every reset.** The first whole-macro power run read 18.4 uW against the 14 uW limit.
Per-block supply currents showed 1.9 uA in the comparator and 0.85 uA in the pulse chain. After each reset the
second stage fell through the output inverter's threshold at the 0.25 uA of its current-source load, so the
inverter, and every gate after it, sat at mid-rail for tens of nanoseconds (about 1 pC a reset). Fix: the reset
pulse itself opens the second stage's supply and pulls STAGE2 down, so TRIP_B returns with a clean edge; the
tail was cut from 1 uA to 0.75 uA. The power run then read 13.0 uW.

**A second pulse on the slow TRIP_B edge.** While the crowbar was being cut, the output inverter was briefly made
weak, and every crossing gave two pulses. The set gate and the arming logic read TRIP_B through gates with
different thresholds, so on a slow edge the set fired again while the arming latch turned over. Fix: both read
the comparator through one inverter (TRIP, then TRIP_BB for the set).

**Comparator crowbar in sleep.** The first sleep run read 320 uA at fast_hot. With the tail off, OUT1 floated low
and opened the second-stage PMOS against the sleep pull-down. Fix: OUT1 is pulled to VDDH while WAKE_H is low.
The sleep run then read 4.0 nA.

**Columns slow to settle.** The sweep read +6.5 % at 10 nA, and the memory read sat 14 mV below its table level
at every count, so reads at 200 nA were flagged off the table. Turning the sinks on lifts each mirror's drain by
about 2 V, which kicks VBN_SINK and, through the 50 kohm that joins them, the core's VBN_COMP by 20 mV, and the
core takes microseconds to recover. Fix, in part: a 0.9 pF MIM capacitor on VBN_SINK. The remaining, nearly
constant, settling error at the signal sample is taken out by a dark exposure among the block runs, whose memory
read becomes level 0 of the step table and whose residual is taken off every residual. The sweep then read at
most 1.6 % after the gain point (typical). The columns still move by a few millivolts after SAMPLE. (The
residual term was taken out again later; see PD column short of its settled level, under Support blocks.)

**Memory steps falling along the exposure.** The steps fell from 87 mV to 55 mV at MEM over 15 counts with a
0.5 uA pump. The node between the pump's current source and its switch charges to VDDH between pulses and dumps
that charge into MEM, less as MEM rises. Fix, in part: a 0.3 uA source with a smaller drain. The steps now run
63 mV to 50 mV (typical), inside the 45 to 75 mV budget. The spread is still above the 10 % stretch figure.

**Bench photodiode clamp stalls the simulator.** With the 0.78 um dantenna on PD, transient runs stopped with
"timestep too small" in the diode at random resets, and a 2 um dantenna behind 1 kohm still stopped the first
two-cycle run at 36.9 us. Fix: the clamp is the n+ drain junction of an off sg13_hv_nmos (2u/0.45u), which is
also an n+/p-substrate junction of the kit, and the simulator runs with chgtol=1e-16 and cshunt=1e-16. The
chgtol setting doubles the run time of the whole-macro benches; without it the macro stopped at the WAKE edge.

**Macro operating point.** The whole-macro runs failed their operating point with nan on every node, because
with the sequencer's supply switched off in sleep the circuit has no unique DC solution. Fix: the macro benches
ramp both supplies from zero in 0.5 us and start with uic.

**Two-cycle run stops at slow_cold.** The whole-macro runs at slow_cold stop with "timestep too small" at a
clock edge of the sequencer, naming node VREF (7.1 us in the two-cycle run, 8.6 us in the wake-up run). This
is still open; see the next two entries and the attempts below.

**Stacked long devices in the sleep switch lifted floating nodes to 10 V.** Saving every node of a 20 s run that
stops at the WAKE edge (the macro at slow_cold with chgtol at its default) showed the nodes between the 40 um
and 50 um devices of the WAKE receiver and the supply-good detector at 6 to 10.8 V, and a three-device stack of
0.5u/40u hv NMOS alone reproduced it (12.2 V at ss, 13.9 V at tt, 2.6 V with 10 um devices). The quasi-static
model hands each terminal its share of the channel charge at once, which a floating node cannot supply. Fix:
one device in place of each stack, with the kit's non-quasi-static model (rfmode=1), which keeps the same stack
below 1.04 V with the same DC current. The stop at the clock edges remained.

**The node that ngspice names is the first unknown of the matrix.** With the reference lines moved to the end
of the netlist the same run passed 8.7 us, with VREF tied to its source through 1 mohm it still stopped naming
VREF, and with the board's decoupling on VREF it named vref_board. The solution vector fails as a whole at a
sequencer clock edge. The shortest deck that shows it is the sequencer alone, powered up from zero with uic at
slow_cold (ss, -20 C, VDDL 1.08 V, 2 MHz clock through 1 kohm): it stops at 11.85 us. The same deck started from
its operating point runs 40 us. After the power-up, internal nodes of the cells' stacks float between -0.35 V
and 1.42 V, and at -20 C nothing discharges them.

Attempts, each a run of the wake-up deck or of the sequencer deck at slow_cold:

| Change | Result |
|---|---|
| Board references: 1 kohm, 100 nF at the pad, 1 ohm, 1 pF (kept, as the plan asks), KLU solver | stops at 8.1 us |
| The configuration as committed: board references, Sparse, trtol 20 for the macro decks | stops at 3.1 us |
| Sleep switch with the non-quasi-static long devices (kept) | stops at 5.6 us |
| KLU solver; pivrel 0.1; pivtol 1e-20 | stops at 16.1, 2.6 and 5.6 us |
| gmin 1e-11; rshunt 1e13; itl4 100 | stops at 5.6, 3.1 and 5.6 us |
| rshunt 1e12 (sequencer deck) | stops at 17.6 us |
| abstol 1e-15, 1e-11, 1e-10 (sequencer deck) | 1.6, 11.4, 4.1 us |
| cshunt 1e-15, no cshunt (sequencer deck) | passes 20 us, 18.6 us; the wake deck with 1e-15 stops at 5.6 us |
| Backward Euler (gear, maxord 1), sequencer deck | passes 20 us, at ten times the CPU time (54 minutes) |
| trap integration; the clock without its 1 kohm; ideal RESET_N; shifters cut off; kit resistors as ideal ones | 4.1, 8.1, 11.6, 6.6 and 2.6 to 4.6 us |

With 38 pF on VDDL_SW and the memory sink's hold (53c09e5), the CI run's two-cycle deck stops at 4.60 us (a
rising clock edge, naming vrstm_board) and its wake-up deck at 2.85 us (a falling edge, naming vref_board).

Every change moved the stop to another clock edge. Two more runs of d64412a outside the project: the
sequencer deck alone, from an operating point at zero supply and then ramped, stops at 6.75 us ("trouble
with node clk"), and the same with the clock held until 3.25 us; with 2 ns clock edges, or a 2 ns step cap,
it runs its 29.5 us, but the wake-up deck with either change still stops, at 8.10 and at 3.35 us.

Where it stands: the cause was not found inside the transistor simulation. The stop needs the kit's cells
powered up from zero at slow_cold and the host's 5 ns clock edges, and no option, tolerance, source or
circuit change above removed it from the whole macro. Fix, for the whole-macro runs: cycle and wake
simulate the sequencer as logic, its gate-level netlist from the same synthesis run in Icarus inside
ngspice (spice/sequencer_cosim.spice, under the macro_cosim top), and every analog block as transistors
with the pixel extracted. Both ran at every corner (`signoff sim` of the files committed as 99178e2, before the
tolerance changes under "CI time": two-cycle error 0.069, 0.051 and 0.101 %, wake-up 6.89 us at slow_cold). The sequencer's own transistors are simulated
where they matter: power (typical), droop (typical and fast_hot, the host's 5 ns edges, 36 us from a cold
supply) and support_sleep (slow_cold, 2 ns edges, which it states). doc/cosim_compare.md sets the
co-simulated runs beside the transistor ones at typical and fast_hot.

**Whole-macro run cut off by its own time limit.** The cycle bench's ngspice runner stopped the two-cycle run after
30 minutes, its default, while signoff allowed the bench 100. Fix: the two-cycle run is given 100 minutes and the
bench 110.

## Extracted pixel

The pixel is drawn by `layout/pixel_layout.py` and every pixel and macro bench of `signoff/binwell.toml`
simulates its extracted netlist (capacitance only). The figures below come from `signoff run
signoff/binwell.toml` on commit f61956a, extracted, unless a line says otherwise.

**Dead time and memory steps grew with the wiring.** Extracted, t_d at 800 nA is 75.5, 88.4 and 64.3 ns
(typical, slow_cold, fast_hot) against 48.5, 56.5 and 41.3 ns on the schematic, and the first MEM step is
79.2, 66.5 and 92.3 mV against 59.5, 48.7 and 70.4 mV. The heaviest pixel nets are WAKE_H 51 fF, PULSE 38 fF,
the latch output Q 37 fF (15 fF of it to the SLEEP track beside it), PUMP 34 fF; 376 fF in all. The wiring
on the starved delay nodes lengthens the pump window. The count fell from 16 to 15 at typical and slow_cold
(the 15th crossing at 18.72 and 18.85 us, before EN_LOOP falls at 20 us), 16 at fast_hot. Every count row
still holds; the step spread is 0.2 to 0.6 %. Not changed: the steps are inside the range (smallest column
step 54 mV at slow_cold, MEM top 2.98 V at fast_hot, 0.65 V under VDDH).

**Integrating power over its limit once extracted.** 15.62 uW at typical against 14 uW (12.89 uW on the
schematic). Sense sources in a hand copy of the run split VDDH's 4.14 uA into pixel 3.42 uA, bias 0.58 uA
and sleep switch 0.14 uA; VDDL's 1.64 uA is the sequencer's clock. The 0.78 uA that the pixel gained is its
wiring charged once up and once down at each of the 15 resets (about 330 fF at 3.3 V and 0.75 MHz).
Attempts:

| Change | Power (typical) | Dead time at slow_cold, 15th crossing |
|---|---|---|
| none (4 units of comparator tail, 1 uA) | 15.62 uW | 88.4 ns, 18.85 us |
| tail 2 units (0.5 uA) | 14.23 uW | 112.4 ns, 19.18 us |
| tail 1.5 units (0.375 uA), kept | 13.93 uW | 125.3 ns, 19.36 us |

These three runs are `signoff sim ... power --corner typical` and `count --corner slow_cold` on the
extracted pixel, working tree after f61956a. The tail is the only large current that the count can spare:
the 16th crossing was already lost to extraction at typical and slow_cold, and the 15th keeps its margin
to EN_LOOP's fall. With the slower tail fast_hot counts 15 as well (the CI run of 730a1d8: 15th crossing
at 19.13, 19.36 and 18.96 us). The power margin left is 0.07 uW. The count's margin over mismatch, and the
layout and clock levers that paid for a faster tail, are under Count margin below.

**Sleeping operating point of the extracted pixel.** The channel decks start from an operating point with
the macro asleep. With the extracted pixel ngspice did not find it: the flat netlist has nodes that only
leakage defines. Fix: `.option rshunt=1e12` in the channel decks, 1 pA a volt from every node, under the
photodiode's 10 pA of dark current.

**Clock buffer stopped the wake-up run at typical.** A kit buffer on VDDL_SW in front of the sequencer's
clock took the supply droop of R8 out in the sleep-switch bench, but with it and the macro decks' truncation
tolerance of 20 the wake-up run at typical stopped with "timestep too small" at 5.6 us (extracted pixel).
Without the buffer it passed (6.84 us), as it did with the buffer and without the tolerance. Fix: no buffer;
the sequencer takes CLK as before, and the droop stays open (R8).

**Sequencer supply droop at fast_hot (R8), second attempt.** The host's 5 ns clock edges cost up to about
1.6 pC an edge at fast_hot, most of it crowbar current in the flops' clock inverters, and 14 pF on VDDL_SW let
the rail fall to 0.914 VDDL in the two-cycle run. Fix: 38 pF of decoupling (eight 56 um MIM units), no change
in front of the clock. `signoff sim signoff/binwell.toml cycle --corner fast_hot` on the working tree after
da138e1 (extracted pixel, other blocks schematic, before the sink hold below): lowest VDDL_SW 0.971 VDDL, no
supply-good deassertion; 24 min 53 s wall.

**Memory column unsettled at SAMPLE (R9).** COL_MEM was 2 to 5 mV from its final value at the signal
sample. Channel runs at typical (schematic, an exposure at 400 nA with the full read, a 2 ns step) traced
it to the bias line: the sinks' turn-on kick on VBN_SINK goes into the bias core through 50 kohm, and the
core, a weak-inversion beta multiplier, absorbs it with a time constant of about 0.4 us, which the 0.5 us
between the sinks' turn-on and SAMPLE does not cover. Attempts, each COL_MEM's move from the signal sample
to 0.45 us after it:

| Change | COL_MEM after SAMPLE |
|---|---|
| as it was (0.2 pF MIM on VBN_SINK, kick balance 1.5 um) | +1.97 mV |
| no MIM on VBN_SINK | +1.77 mV (larger kick, same slow tail) |
| kick balance 1.0 um | +1.04 mV (smaller kick, same tail) |
| both sinks on a held copy of VBN_SINK, opened through READ | +2.28 mV, a ramp: COL_PD's ramp couples through the PD sink's drain overlap into the held node |
| the memory sink alone held, 0.86 pF | -0.02 mV; but the bias start-up took 4.10 us at slow_cold, against 3 us |
| the memory sink alone held, 0.2 pF, the MIM moved off VBN_SINK (kept) | 0.009 mV typical, 0.007 mV fast_hot: the two-cycle run's second signal sample, CI run of 53c09e5, extracted pixel |

Fix: an NMOS switch in the bias block, open while SINK_EN_B is low, holds the memory sink's gate on 0.2 pF
through READ (VBN_HOLD); the PD sink stays on VBN_SINK. The start-up row is back at 2.08, 2.34 and 1.84 us
(typical, slow_cold, fast_hot; schematic), and support_sink reads COL_MEM 0.39 to 0.40 mV from its late
value at the signal sample of its second read at the three corners. The hold's own offsets are fixed: in
the channel run at typical with a 0.2 pF hold (the MIM then still on VBN_SINK as well), the kick left it
about 1.6 mV low at the signal read, and COL_MEM's fall at the read's reset pulled it down by 1.5 % of that
fall through the sink's drain overlap. The dark exposure and the calibration's step scale are meant to take
both; the sweep and mismatch rows of that CI run stay within their limits.

**Mismatch die off the follower's range.** One of the eight mismatch dies read COL_PD 6 mV above the top of
the nominal PD follower transfer at its 10 nA reference sample (its follower and sink sit about 40 mV above
the nominal ones), and the read was flagged. Fix: the transfer's sweep starts 200 mV above VDDH, not 50 mV.

**Reset pulse width row.** The pulse chain's own row held the reset pulse to 20 to 40 ns, from the first
cut, in which the pulse set the memory step. It now only restores PD (the pump window sets the step), and the
extracted pulse is 11.2 to 13.4 ns. The row now bounds the reset timer, 5 to 20 ns: reset_counter's
reset_settled row holds at that width.

**Sleep bench probe.** The sleep bench forces the pulse latch set with .ic on xchain.q; in the extracted,
flat pixel that net is xchain_q, and signoff renames schematic probes only below an instance at the top
of a deck. Fix: the deck names the extracted net. The deck therefore runs only on the extracted pixel:
under `signoff sim ... --schematic` its .ic and latch_v name a net that the schematic lacks.

## Count margin

**Dies counting 14 at slow_cold.** With the 1.5-unit tail the nominal die had its 15th crossing at 19.36 us,
but the dies' dead time spread with a sigma of 15.6 ns, and die 2 of 30 (179 ns) counted 14; dies 4, 8 and 9
of the row's twelve crossed after 19.5 us (`doc/count_margin.md`, run of fed389c). The spread came from the
tail current, not the trip: bias XM1 (1u/2u) alone gave 9.9 ns a sigma, since it is both the tail's reference
and half of the beta multiplier's pair. Fix: bias XM1 and XM2 at 4 um length (four times the area, the same
W/L), and the tail at 3.5 units of the same length (7u/4u). On the extracted pixel at slow_cold the nominal
t_d went from 125.3 to 88.1 ns and the 30 dies' sigma from 15.6 to 6.3 ns. This was the first attempt.

**Power for the faster tail.** The tail's two more units cost about 1.4 uW at typical, and the power row
stood at 13.95 of 14 uW. Two levers paid for it, each measured alone on the power bench at typical:

- The twelve sequencer flops that hold still while the pixel integrates run on a clock gated by one
  sg13g2_lgcp_1. VDDL's share fell from 1.987 to 0.981 uW, against the 1.1 to 1.25 uW that the kit's
  Liberty gives.
- The pixel layout draws PULSE, PUMP and TRIP_B straight up to Metal4 and across on Metal5, puts the chain's
  output buffers beside its latch, and moves Q off the track beside SLEEP. PULSE, Q and PUMP fell from 109.1
  to 42.5 fF, the pixel's wiring from 374.9 to 316.5 fF, and VDDH's share from 11.966 to 10.856 uW.

**Dead time quantised by the time step.** The first attribution run, on the schematic with the channel
decks' 10 ns step, gave t_d of 56.1 or 68.4 ns for shifts of a fraction of a mV: the trip falls within one
time step, so the pulse started a whole step early or late. Fix: the attribution decks hold the largest step
to 1 ns. Runs on the extracted pixel then agree with the count bench's mean t_d to 0.1 ns. The count and
dies benches keep the 10 ns step; their t_d is the mean of 14 resets, and the step's error on it was measured
at 0.12 ns when the tolerance was set.

**Schematic netlists repeat the pixel's blocks.** Under `signoff sim ... --schematic`, signoff's netlist
defines the comparator, pulse chain, reset counter and follower twice (once for the pixel, once as cells).
ngspice keeps the first with a warning, and since the second cut's run code fails any log with
"redefinition of .subckt", every command bench run on the schematic stopped. Fix: the deck preamble includes a
copy with each subcircuit once when the copies are identical, and fails when they differ.

**Clock gating and the co-simulation.** With CLK's load down from 49.9 to 21.6 fF, the co-simulated cycle at
typical stopped with "time reversal in Icarus Shim VPI" at the clock edge into READ; the gate-level netlist
before gating stopped the same way with the new load, so the load and not the gating caused it. ngspice had
rejected the analog step that ended on the edge after Icarus had taken the edge. Fix: the input bridge hands
each edge over 100 ps after its crossing (1 ns by default; 5 ns only moved the failure along the edge).

**Layout attempts.** A first chain order put the starving mirrors mid-chain, and VBN_STARVE and VBP_STARVE ran
about 40 um side by side to their ports (+11 fF each), with Q coupling 1.4 fF into VBN_STARVE. A track order
chosen for the switching nets alone then laid WAKE_H along SLEEP (+4 fF each). Fix: the starving mirrors
stay at the chain's east end, and the track order weighs bias and long static nets too. With four-finger
tails the generator stopped on MIRROR and STAGE2 sharing a track; STAGE2 now uses PD's track.

## Support blocks

**PD column short of its settled level at the signal sample.** With the dark exposure's residual no longer
taken off every residual (that is an offset calibration, which the linearity row does not grant), the sweep
read 10 nA +3.87 % at typical (`signoff sim signoff/binwell.toml sweep --corner typical`, extracted pixel,
commit a038c87). COL_PD sat 4.96 mV below the PD follower's settled output (a DC sweep of the channel) at the
signal sample. With the sink's switch in the mirror's source, a column's swing at turn-on, up to 2 V from a
discharged column, reached VBN_SINK through the mirror's drain overlap and, through the 50 kohm line, the bias
core, which took about 0.4 us to absorb it. Attempts, each COL_PD's distance from its settled level 0.5 us
after the sinks turn on, PD driven from a source, columns starting at 0 V (rising) and 2.2 V (falling),
channel runs outside CI on the extracted pixel at the three corners:

| Change | Rising | Falling | Also |
|---|---|---|---|
| as it was | -4.7 to -4.8 mV | +2.2 to +4.8 mV | |
| a PD sink reference of its own, one 0.05 uA core finger into a diode, mirror 8u/0.5u | -0.2 to -0.3 mV | +2.6 mV at slow_cold | sink 4.2 uA at slow_cold; +0.17 uW while integrating |
| the same, mirror 12u/0.5u | -0.4 to -0.7 mV | +3.6 mV at slow_cold | support_sink 1.67 mV |
| a cascode on VRSTM behind the source switch | -2.2 mV at typical | | a discharged column drags the cascode's source to 0 V too |
| the switch in the drain as a cascode, its gate on SINK_EN_L | -0.16 to -0.70 mV | +0.01 to -0.39 mV | no added current |
| the same, XMH 1.0 um | +0.11 to +0.52 mV | +0.30 to +0.56 mV | |
| the same, XMH 0.75 um (kept) | -0.27 to +0.20 mV | -0.03 to +0.30 mV | |

Fix: the sink's switch sits in the mirror's drain and takes the sequencer's line at VDDL_SW on its gate, so
while on it holds the drain at VDDL_SW less its VGS (about 0.28, 0.45 and 0.62 V at slow_cold, typical and
fast_hot) whatever the column does. XMH, 0.75 um wide, cancels most of the fixed lift that is left. The
same sweep at typical, slow_cold and fast_hot then read 10 nA +0.79, +0.58 and +0.95 %, with COL_PD 0.10, 0.33
and 0.15 mV from its settled level (`signoff sim`, extracted pixel, fa81ca2). The mirror's drain sits lower
than before, so the sink gives 5.82 uA at slow_cold against 6.54 uA. The cascode's gate follows VDDL_SW: a
30 mV dip of VDDL lasting 1.5 ns at the signal sample moved COL_PD by up to 0.48 mV for about 5 ns (one
channel run at typical outside CI); both reads come at a clock edge, so most of it is common to the two.

**Sink bench's VRSTM step inside the read.** support_sink resets MEM to 2.0 V before its second exposure and
returned VRSTM to 1.6 V 0.1 us after the second signal sample, inside the window from that sample to the late
point. Its 0.4 V step moved the bias core by about 3 mV through the pixel, and COL_PD with it. With the old
sinks the core's recovery and the step partly cancelled (0.989 mV); with the cascode switch and XMH still
0.5 um the bench read 2.62 mV. Fix: VRSTM returns at 28 us, after the second exposure's memory reset, since a board reference
holds still through a read. support_sink then read 0.452 mV (slow_cold, extracted pixel, fa81ca2).

**Column sink short at slow_cold.** 24 bias units gave 4.48 uA at slow_cold against the 5 uA that the readout
needs, because the weak-inversion reference falls to 0.75 of typical there. Fix: 28 units.

**WAKE_H high in sleep.** One inverter too many after the ratioed WAKE stage drew 368 nA from VDDL. Fix: the
inverters were reordered so that the ratioed node drives WAKE_H directly.

**Crowbar current in the WAKE receiver.** The diode-dropped pull-up left its node 0.7 V below VDDH and
half-opened the next inverter (189 nA). Fix: a keeper PMOS gated by WAKE_H, with L = 2 um and 2 fF on the node so
that the keeper's snap does not stall the simulator.

**Supply-good detector crowbar.** Its first stage only falls to the tail level, which half-opened a plain
inverter (849 nA at fast_hot). Fix: a PMOS second stage with a long NMOS load, as in the comparator.

**Starve and pump references 12 % high.** The NMOS sinking those branches sat at 2.5 V of Vds against 0.6 V on
the reference diode. Fix: those NMOS are 0.9 um wide.

## Sequencer

**Output flops merged.** Synthesis put RST_PIX and RST_MEM (and SEL and SINK_EN) on one flop, so two ports shared
a net. Fix: the synthesis script keeps every flop, and the netlister refuses ports that share a net.

**State register recoded.** The FSM pass made the state one-hot and added three flops. Fix: `synth -nofsm`.

**Testbench race.** Checking outputs on the clock edge raced with their update, and a deliberately broken output
went unnoticed. Fix: outputs are checked 125 ns before each rising edge.

**Clock node stalls the simulator.** The transistor-level sequencer stopped with "timestep too small" at random
clock edges whenever CLK came through a source resistor. Fix: cshunt=1e-16 in the simulator options.

**Sleep switch at the ff, 2.97 V, 85 C crossing.** `make crossings` at d7f0e32 (schematic): the
support_sleep deck stops at 0.1 ns with "timestep too small" at node GOOD_B of the supply-good
comparator, at the start of the transient, while VDDL is still absent. The other three crossings ran
(lowest VDDL_SW 0.961 to 0.978 VDDL). The operating point converges (GOOD_B at 2.97 V); the first step
fails. Runs of a copy of that run folder with the transient cut to 1 us: as drawn, it stops; with the
quasi-static model on XM2 (WAKE_X pull-up) or on XM18 (comparator tail) it starts; on XM23 alone it still
stops. So the start trips over the non-quasi-static model of the long devices that WAKE switches, which
were put in to stop their channel charge from lifting nodes to 10 V. In the same copy, trap integration,
itl4 100, gmin 1e-15, abstol 1e-13 and vntol 1e-7 still stopped at 0.1 ns; without the sequencer, or
without the shifters, it started. The first step fails because the non-quasi-static devices' channel
charge does not start where the operating point leaves it, the same jump that put 1.6 V on WAKE at the
first time point at slow_cold (doc/support_sizing.md). Fix: the bench powers up as the product does, VDDH
ramping from zero in 0.5 us from uic, as the whole-macro benches already did. The whole support_sleep
run at ff_low_hot then gave every figure (schematic, 13 CPU-minutes; lowest VDDL_SW 0.965 VDDL with the
14 pF of decoupling of that time). `make crossings` at 462c29d then gave every bench's figures at all four
crossings (doc/crossings.md).

**wake_drop never ran to its end.** Given a row for the first time (review finding M2), the bench failed at
every corner: its current window ended 6 us after WAKE_H fell, on the run's last point, and rounding put the end
just outside the waveform. Fix: the run goes on 6.5 us after the fall. Then 7.6, 6.4 and 10.0 nA (typical,
slow_cold, fast_hot).

**support_sleep at slow_cold with looser step control.** Two attempts to shorten its 14 minutes, on copies of
its run folder: a truncation tolerance of 20 stopped with "timestep too small" at 18.6 us, and a 50 ns largest
step (in place of 10 ns, the run cut to 37 us) stopped the same way at 17.1 us, both naming node wake. The deck
keeps both at their defaults.
The droop deck, at typical and fast_hot with 5 ns edges, runs at a tolerance of 20.

**Crossings table lost the sleep-switch figures.** signoff shortens a long figure line with "and N
more", and scripts/crossings_table.py took such a line for a failed run. Fix: it reads the whole set
from the run folder's log, and fails if that log is missing (tests/test_crossings_table.py).

## CI time

**CI at 41 minutes after the co-simulation.** The `.ci/run` of e097ba9 in a clean clone with an empty HOME
took 2484 s (binwell 2341 s), over the 30 minutes asked, and failed on one row of ours (memory_accumulation,
whose deck has no supply and whose row gave no reason for it). The co-simulated two-cycle run took 16
minutes of wall time, not 34, but the benches that the review added ran last: signoff starts its runs in the
order of the rows, the specification's first, so support_sleep (one process of the transistor sequencer at
slow_cold, 19 minutes beside the others) started 18 minutes in and ended the run alone. From the benches'
own cpu_s: cycle 3034 s over three corners, sweep 3164 s, mismatch 2554 s, droop 1332 s, count 1081 s; about
240 CPU-minutes in all, which takes 30 minutes on 8 cores however the runs are packed. Fixes:

| Change | Measured on | Effect |
|---|---|---|
| Channel decks at a truncation tolerance of 20 (the macro decks already were) | the 800 nA block run, typical, alone | CPU time -21 %; t_d -0.12 ns, Q_th +0.003 fC, crossings within 2.1 ns, MEM levels within 0.32 mV |
| xtrtol=20 in the macro decks: ngspice otherwise sets the tolerance to 1 in a deck with XSPICE devices | the co-simulated wake-up run, typical | CPU time -55 %; wake-up time +0.1 ns |
| Rows of our own in the order of their runs' length: support_sleep and droop first, then the mismatch dies | the CI run below | support_sleep started 9 minutes into the run, not 18 |
| support_sleep from an earlier WAKE (2.5 us, not 5 us), the rest of its schedule 2.5 us earlier | support_sleep, slow_cold, beside three other runs | 2.5 us less of the clocked sequencer, but 14.2 minutes of wall time as before (838 s before, 854 s after); the same figures |
| The drawn blocks' configurations run beside the whole macro's, not after it | the CI run below | they took 333 s beside it, which had run after it |

The `.ci/run` of 9a21cc4 in a clean clone with an empty HOME then took 1496 s, binwell 1485 s with the
drawn blocks' configurations beside it. The command benches' cpu_s summed over their corners: sweep 1814 s,
mismatch 1422 s, cycle 1342 s, droop 918 s, count 559 s, wake 111 s, wake_drop 81 s. The two single
processes that ended the run were support_sleep (878 s of wall time at slow_cold) and power (839 s).

## Channel model

**The model counted one reset more than the transistors at 800 nA.** The first cut of the model took the whole
dead time t_d(I) as one delay from the trip to the release and counted every trip that came before EN_LOOP
fell. At typical the 16th crossing comes at about 19.95 us, 50 ns before EN_LOOP falls, and the model counted
it (16) where the transistors did not (15): their pulse would have started some 60 ns after the crossing, once
the loop was already off (model bench at typical on the extracted pixel, run of 13c3103). Fix: the block runs
also give the delay from each crossing to the start of its pulse, t_c(I) (62 to 133 ns at typical), and the
model fires a pulse only if EN_LOOP is still high t_c(I) after the trip. The model then counted 15, as the
transistors did.

**The model missed the low end of the sweep at fast_hot.** With the photodiode modelled as a constant current
on C_pd, the model decoded 10 nA within 0.1 % at fast_hot, where the transistor sweep of the CI run of 33832de
read -1.61 % (and -0.96, -0.50 and -0.19 % at 20, 50 and 100 nA). The dark exposure at fast_hot showed why:
after its release PD rests about 20 mV above VDDH and falls 3.1 mV in 20 us, some 140 pA beyond the dark
current, while a ramp at 100 nA shows no current beyond 25 pA once PD is below VDDH (its slope is flat to
0.025 % from top to bottom). The decode's dark term, since taken out, then took that drift off every
residual, though a lit exposure leaves the top within microseconds, so the low end read low. A staircase of PD levels held by a
source, tried first to measure the leak directly, gave currents of the wrong sign near VDDH: 0.8 us holds do
not let the pixel's floating nodes settle, and the attempt was dropped. Fix: the model takes the leak above
VDDH as k (PD - VDDH), with k from the dark exposure's drift (7.9 nA/V at fast_hot), and none below. On the
same block runs (model bench at fast_hot, run of 31fbbd6) the model then reads -1.36, -0.70, -0.26 and -0.11 %
at 10, 20, 50 and 100 nA after the mid-sweep calibration.

**The pump fault was not caught in one CI run.** The `.ci/run` of 1fc1222 ended SIGNOFF FAIL on one item:
the planted fault pump_source_half_width left model_memory_step at 52.2 mV, its unpatched figure, where the
run of 7e8b8e3 had read 29.29 mV. Its build log held an ERROR from the kit's PCell library (no such file,
via_stack_code_pre.py in /tmp): the library writes each preprocessed PCell module under a fixed name in
TMPDIR and deletes it after loading, and the two planted circuit faults run `make layout` side by side, so
one run removed the other's file. klayout still exited 0, the pixel was not drawn again, and the fault's run
simulated the old layout. Fix: each layout run gets its own TMPDIR, and an ERROR line from klayout fails the
build (mk/layout.mk). Two layout runs side by side in two worktrees then both drew the pixel without error.

**The pump fault escaped its row after the sinks' change.** With the cascode switch in the column sinks the
MEM follower's gain rose, and the model's smallest step on COL_MEM at slow_cold went from 52.2 to 53.81 mV
(make model-blocks, fa81ca2). The planted fault pump_source_half_width scales the steps by the same 0.56 as
before and left 30.17 mV, above the row's 30 mV (`signoff sim` of the model bench at slow_cold on a patched
copy of fa81ca2): a half-width pump source still met the specification's floor. Fix: the row holds the
readout plan's budget for the nominal die, at least 36 mV on COL_MEM, which leaves a die three sigma small in
step above 30 mV. The design was not changed for the fault.

