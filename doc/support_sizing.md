# Support block sizing

The support blocks are the sleep switch (WAKE receiver, header with its decoupling, supply-good detector and
the always-on output gates), the five level shifters, the two column sinks and the bias. This note records
the changes made to them, the bench run behind each change, and the design failures met on the way. Every
figure is on the schematic, from `signoff sim signoff/binwell.toml BENCH --corner CORNER` unless it is
said to come from a plain ngspice run of a deck copied from a signoff run folder.

## Benches

The block benches load each block with the real next stage.

| Bench | What it holds | Main figures |
|---|---|---|
| support_sleep | sleep switch, the synthesised sequencer on VDDL_SW clocked at 2 MHz through 1 kohm and a kit buffer, five level shifters | vddl_sw_min_ratio, reset_n_awake_min_ratio, good_fall_ratio, good_rise_ratio, awake and sleep currents |
| support_sink | one sink over the column range; the pixel (loop off), both followers and both sinks on one bias through two exposures and reads | i_sink_ua, i_sink_03_ua, col_mem_settle_mv, col_pd_settle_mv, sink_kick_mv |
| startup | bias loaded by the pixel (loop off) and two sinks, from a power-down release and from a supply ramp | settle_us from the bias block's own supply current |

The supply-good thresholds come from a brown-out made of an NMOS switch and about 100 ohm of rsil that pull
VDDL_SW against the header towards a source falling from VDDL to 0 V over 40 us. The clock stops after one
sample cycle, so the brown-out costs little.

The start-up bench used to measure a hand copy of the comparator tail (4u/2u) with hand copies of the other
loads. It now takes settle_us from the bias block's supply current, taken through a 0 V source in its VDDH
lead, with the real pixel and sinks on its lines. The pixel's own supply current is printed beside it
(pixel_release_us), because the comparator tail copies VBN_COMP.

## Sequencer supply (R8)

We ran support_sleep with the real sequencer and shifters. At typical the lowest VDDL_SW after the reset
release was 0.947 VDDL, on the INTEGRATE-to-READ clock edge (30.6 us), the same figure as the two-cycle run,
so the short deck shows the fault.

The dip comes from the charge that the sequencer takes within about 2 ns of each clock edge. The header
(about 150 ohm on at typical) cannot follow, so the 7.2 pF of decoupling gives the whole charge. Short runs of
the first 11 us of the same deck (plain ngspice, header and cells from the signoff run) gave:

| Case | Corner | Charge per quiet edge | Worst edge charge | Lowest VDDL_SW / VDDL |
|---|---|---|---|---|
| 5 ns host edge into 18 flops, 7.2 pF | typical | 0.37 pC | 0.59 pC | 0.960 (0.947 on the 30.6 us edge) |
| 0.2 ns clock edge, 7.2 pF | typical | 0.21 pC | 0.42 pC | 0.970 |
| 5 ns host edge, 14.4 pF | typical | 0.39 pC | 0.60 pC | 0.975 |
| 5 ns host edge into 18 flops, 7.2 pF | fast_hot | 1.09 pC | 1.31 pC | 0.928 |
| 0.2 ns clock edge, 7.2 pF | fast_hot | 0.32 pC | 0.56 pC | 0.963 |
| one sg13g2_buf_2 receiver, 7.2 pF | fast_hot | 0.46 pC | 0.70 pC | 0.954 |
| 5 ns host edge, 14.4 pF | fast_hot | 1.15 pC | 1.38 pC | 0.950 |

At fast_hot three quarters of the charge is crowbar current. The host's 5 ns edge reaches the clock inverter
of every flop, and with the low thresholds of mos_ff at 1.32 V all of them conduct through mid-rail at once.
The fix is at both ends:

- one kit buffer (sg13g2_buf_2 on VDDL_SW) between CLK and the sequencer, so only its input stage sees the slow edge;
- the decoupling raised from 3 MIM capacitors of 40 um x 40 um (7.2 pF) to 3 of 56 um x 56 um (14 pF), for the
  charge that the flops themselves move on a state change.

support_sleep with both changes (2 ns clock edges, see the design failures below):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| vddl_sw_min_ratio | 0.971 | 0.975 | 0.965 |
| reset_n_awake_min_ratio | 0.978 | 0.980 | 0.975 |
| good_fall_ratio, good_rise_ratio | 0.780, 0.904 | 0.748, 0.909 | 0.787, 0.901 |
| reset_n_rise_ns (WAKE to RESET_N) | 753 | 1286 | 534 |
| awake_vddh_na, awake_vddl_na (clock stopped) | 135, 134 | 54, 81 | 251, 815 |
| sleep_vddh_na, sleep_vddl_na | 0.15, 0.02 | 0.10, 0.12 | 1.44, 0.60 |

With the host's 5 ns edges the lowest ratio was 0.971 at typical and 0.964 at fast_hot. RESET_N never fell
after its release, and en_loop_us (20.0) and sample_width_ns (500) show the sequence reaching the shifters
and the gated outputs.

The clock buffer belongs in spice/macro.spice between the CLK port and the sequencer. Until it is there, the
whole-macro benches keep the old clock path.

Later: with the buffer in the macro, the wake-up run at typical stopped with "timestep too small", so the buffer
was taken out again (`doc/design_failures.md`), and the two-cycle run at fast_hot fell to 0.914 VDDL on 14 pF.
The decoupling is now eight 56 um x 56 um MIM units (38 pF), and the same run gave 0.971 VDDL with no
supply-good deassertion (extracted pixel, other blocks schematic; the run is named in
`doc/design_failures.md`).

## Supply-good divider

The ten rhigh segments of the detector's reference were 0.5 um x 100 um (2.7 Mohm), which drew 0.44 uA of VDDL
while awake. They are now 0.5 um x 300 um (8.2 Mohm), and awake_vddl_na at typical fell from 380 nA to 134 nA
(0.29 uW) with the thresholds unchanged (0.780 and 0.904 of VDDL at typical). The taps still settle in tens of
nanoseconds.

## Column settling (R9)

A probe copy of the count deck at typical (columns off while integrating, as in the macro) showed the slow
part. The sinks turn on with SEL at the end of the exposure. Each mirror's drain rose from 0 V to the column
level (about 1.5 V), and its overlap kicked VBN_SINK up by 37 mV. The 50 kohm and 0.2 pF between VBN_SINK and
VBN_COMP have a time constant of 10 ns, so VBN_COMP followed within nanoseconds (32 mV), and the whole kick
then drained through the bias core with a time constant of about 0.2 us. At SAMPLE, 0.5 us later, VBN_SINK
was still 3.5 mV high, the sink current 6 % high and COL_MEM 5.3 mV low.

The sink's switch is now in the mirror's source, so the mirror's drain stays on the column while the sink is
off. The source node floats up while the sink is off and pulls VBN_SINK down when it falls at turn-on. A
1.5u/0.45u NMOS overlap capacitor from SINK_EN to VBN_SINK puts back about the same charge. The mirror keeps
its 32 units.

| Figure (support_sink) | old sink, typical (plain ngspice) | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| col_mem_settle_mv | 4.77 | 0.02 | 0.20 | 0.28 |
| col_pd_settle_mv | 4.98 | 0.02 | 0.20 | 0.25 |
| sink_kick_mv | 37.9 | 10.1 | 8.6 | 15.5 |
| i_sink_ua (column at 1 V) | 7.89 | 7.44 | 6.15 | 9.55 |
| i_sink_03_ua (column at 0.3 V) | 6.85 | 6.50 | 5.25 | 8.54 |
| i_off_na | | 0.011 | 0.005 | 0.031 |

The settle figures are the second read's column level at its signal sample against the level 0.45 us later,
as the two-cycle run measures it. The balance is a match of charges, not a cancellation by construction.
The returned charge follows VDDH, the swing of SINK_EN, so the residue grows at the crossings: COL_MEM settles
to 0.69 mV at slow_cold with VDDH at 3.63 V (too much charge returned) and to 0.77 mV at fast_hot with VDDH at
2.97 V (too little). With the column steps in the other direction, or after only a few microseconds off, the
residue reached 1 mV in plain-ngspice runs of a smaller deck.

In the count deck (probe copies run in plain ngspice, with the pixel in the tree at the time), COL_MEM at
SAMPLE was 1.8 mV below its level 5.7 us later with the new sink and 7.0 mV with the old one at typical, and
1.8 mV against 7.5 mV at fast_hot. That deck starts its only read with both columns at 0.8 V from the
operating point, so both columns rise, and the mirror drains' overlap still leaves VBN_SINK 1.5 mV high at
SAMPLE. The rest of top_difference_mv (7.7 mV at typical, 14.8 mV at fast_hot) is MEM itself, which steps
down 3.9 mV when SEL turns on (the follower's gate charge), and the transfer map. From 25 us on, VBN_SINK
sags by 2 to 3 mV with either sink, because PD keeps falling at 800 nA and trips the comparator, whose tail
is still biased in READ.

With the resized bias and the final sink, the count deck's operating point fails (gmin and source stepping)
and ngspice falls back to a transient operating point, which leaves both columns near 0 V. The only read then
starts with a 1.45 V rise of COL_MEM, whose overlap on the mirror's drain kicks VBN_SINK up by 23 mV, and
COL_MEM at SAMPLE is 9.2 mV below its later level (7.0 mV with the old sink, whose operating point converges).
In the product a read starts from the last reference levels, except in the first cycle after power-up.

Later: the two-cycle run still read COL_MEM 5.4 mV from its final value at the second signal sample. The bias
core, not the line's RC, sets the slow part: a weak-inversion beta multiplier takes about 0.4 us to absorb
what the kick balance leaves. The memory column's sink now holds its gate through READ (VBN_HOLD, behind a
switch that SINK_EN_B opens, in the bias block), and the 0.2 pF MIM moved from VBN_SINK to that hold. The
attempts and figures are in `doc/design_failures.md`.

## Bias start-up

| Figure (startup) | typical | slow_cold | fast_hot |
|---|---|---|---|
| settle_us (release_us, ramp_us) | 2.03 (1.37, 2.03) | 2.29 (1.52, 2.29) | 1.78 (1.23, 1.78) |
| pixel_release_us | 1.32 | 1.47 | 1.20 |
| i_bias_na, i_pixel_na | 580, 1076 | 433, 783 | 809, 1544 |

These runs had the bias with the starving lines on the core voltage through 50 kohm. With the earlier bias
settle_us was 1.52, 1.72 and 1.35 us.

## Whole-macro checks

The whole-macro benches ran with the new sleep switch and sinks and the old clock path (no buffer).

| Bench, figure | Corner | Result |
|---|---|---|
| sleep, current_na (latch forced set) | fast_hot | 2.31 nA (1.84 from VDDH, 0.48 from VDDL) |
| wake, time_us | typical, fast_hot | 6.82 us, 6.33 us |
| power, integrating_uw | typical | 13.13 uW (11.17 from VDDH, 1.97 from VDDL) |
| count, top_difference_mv | typical, slow_cold, fast_hot | 7.7, 7.9, 14.8 mV with the earlier bias and a 1.3 um balance device; 15.1 mV at typical with the resized bias and the final sink (11.25 mV before any of these changes) |

At typical RESET_N is released about 0.75 us after WAKE (1.5 us), just after the clock edge at 2.1 us, so the
sequence starts one clock period later than the 6.3 us in the README. The WAKE-to-RESET_N time was 748 ns on
the committed switch (the old support_sleep bench) and is 753 ns with the new divider and decoupling, so
these changes did not move it.

## Design failures

**Sequencer supply dips at fast_hot.** With the real sequencer on VDDL_SW the lowest rail was 0.947 VDDL at
typical. At fast_hot even a quiet edge took 1.1 pC, three quarters of it crowbar current in the flops' clock
inverters on the slow host edge. Fix: a clock buffer in front of the sequencer and 14 pF of decoupling.

**Column sink kick.** The drain-switched sink kicked VBN_SINK by 40 mV at each turn-on, and the bias core
took about 0.2 us a time constant to absorb it (5.3 mV on COL_MEM at SAMPLE). Fix: the switch in the source,
and an overlap capacitor on SINK_EN that returns the charge of the source node's fall.

**A step on WAKE at the first time point.** With WAKE behind 1 kohm, the non-quasi-static devices that WAKE
switches put 1.6 V on WAKE for 0.1 ns at the first time point (slow_cold), so the first crossing of half
VDDL gave a wake-up time of 5 us. Fix: the WAKE measures start after the supplies are up.

**slow_cold stops at clock edges.** support_sleep at slow_cold stopped with "timestep too small" at a clock
edge (6.6 us, then 8.6 us with 20 fF on CLK), naming node WAKE. The same deck with WAKE driven without its
1 kohm stopped at 9.35 us naming CLK, and with the KLU solver at 6.35 us, so the named node is not the cause.
With 2 ns clock edges in place of 5 ns the deck ran through. Fix: the bench's clock has 2 ns edges and an
estimated 20 fF on the CLK line.

**support_sink operating point.** With the resized bias and pixel the bench's operating point stopped
converging at typical, with either sink: the bias is off at time zero and the columns float between off
devices. Fix: the bench ramps every source from zero and starts from uic, as the whole-macro benches do.
