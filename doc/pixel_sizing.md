# Pixel sizing

This note records the second sizing of the pixel (comparator, pulse_chain, reset_counter) and of the bias
block, as it stood at commit 0a2f2d7. Since then the comparator tail went from 4 to 1.5 bias units, to keep
the integrating power under its limit once the pixel was drawn and extracted (see the design failures,
"Extracted pixel"). Every figure is from the schematic. Unless a line says otherwise it comes from
`signoff sim signoff/binwell.toml BENCH` at the corner named, with the count bench running the channel at
800 nA and the columns off while the pixel integrates.

## Design

The reset pulse and the memory step are now timed separately.

- The latch output Q opens a pump window. Two starved stages end it: D1 falls through XM22 and D2 then
  rises through XM24, both on the starving lines. The pump current and both starving currents come from
  the same references through 8 um long mirrors, so the step (pump current times window over C_MEM) keeps
  its ratio over the corners.
- The reset pulse is PULSE = Q AND NOT DONE. DONE comes from a reset timer, a weak PMOS (0.3u/14u) charging
  about 5 fF. Its drive follows the reset switch over the corners, so the pulse is just long enough to
  restore PD, 5.8 to 8.4 ns, and the dead time is the comparator delay plus about 8 ns.
- The pump source XM12 runs all the time. Outside the window its current is steered into HOLD, which
  XM19 and XM20 hold at the level of MEM. XM19 and XM20 share one source node, so their body effect
  cancels and HOLD follows MEM with unit slope. The switched node PUMP_S then sits within about 40 mV
  of MEM in both phases, and every step is one mirror current over one window.
- The hold and memory switches never conduct together, and they change in the same order at both
  edges. The memory switch's channel charge then returns where it came from.
- The return edges of D1 and D2 are no longer starved. The window already holds the set off (Q stays
  set), and unstarved return edges leave one slow ramp a pulse to drive the clear buffer.
- In bias the starving NMOS mirror the core diode XM1 through a 50 k RC, as the sinks do, and VBP_PUMP
  shares the diode XM8 through another. Two reference branches (0.2 uA) are gone. A start-up path (MS5,
  MS6) pulls the two starving lines together until KICK rises, because they now carry about 0.3 pF of
  long gates.

| Block | Port list |
|---|---|
| pulse_chain | TRIP_B EN_LOOP WAKE_H VBN_STARVE VBP_STARVE PULSE PUMP VDDH VSS (PUMP takes the place of PULSE_B) |
| reset_counter | PD MEM PULSE PUMP RST_PIX RST_MEM WAKE_H VBP_PUMP VBN_STARVE VRSTM VDDH VSS (VBN_STARVE is new, for the hold sink XM21) |
| comparator, bias, pixel | unchanged |

### Comparator devices resized

| Device | Before | After | Reason |
|---|---|---|---|
| XM5 (tail) | 3u/2u | 4u/2u | the delay goes as the square root of C(OUT1)/gm |
| XM6 (second stage) | 2u/0.5u | 1u/0.45u | less load and Miller capacitance on OUT1 |
| XM7 (second-stage load) | 2u/2u | 1u/2u | earlier turn-over of STAGE2 |
| XM9, XM10 (output inverter) | 1u, 0.5u | 0.5u, 1u | lower threshold, STAGE2 trips it earlier |
| XM15 (STAGE2 reset) | 1u | 0.5u | less load on STAGE2 and on PULSE |
| XM16 (STAGE2_S switch) | 4u/0.4u | 1u/0.4u | less charge on PULSE each reset |

The input pair, the mirror and the sleep devices are unchanged. XM7, XM9, XM10 and XM15 together gave
about 2 ns at slow_cold.

## Results

Count bench, 800 nA. The 16th crossing is read from the same run's waveforms, from the release that starts
the exposure. PD shortfall is PD at the falling edge of PULSE against PD under the global reset.

| Figure | typical | slow_cold | fast_hot | ss 3.63 V -20 C | ff 2.97 V 85 C |
|---|---|---|---|---|---|
| resets | 16 | 16 | 16 | 16 | 16 |
| t15_us | 18.45 | 18.49 | 18.44 | 18.53 | 18.38 |
| 16th crossing (us) | 19.69 | 19.72 | 19.68 | 19.77 | 19.61 |
| t_d_ns | 48.5 | 56.5 | 41.3 | 52.8 | 44.3 |
| pulse_ns | 6.75 | 7.46 | 6.64 | 5.85 | 8.36 |
| PD shortfall (mV) | 0.61 | 0.55 | 0.75 | 0.72 | 0.60 |
| pump window (ns) | 55.9 | 62.2 | 47.1 | 80.3 | 37.4 |
| MEM steps, first and last (mV) | 59.5, 56.3 | 48.7, 46.4 | 70.4, 65.8 | 67.7, 64.0 | 52.2, 49.3 |
| min_step_mv (COL_MEM) | 47.5 | 38.7 | 55.9 | 54.1 | 41.5 |
| mem_top_v | 2.504 | 2.345 | 2.661 | 2.629 | 2.394 |
| step_spread_pct | 3.35 | 3.28 | 3.97 | 3.35 | 3.32 |

The passive crossings (res and cap wcs with ff, bcs with ss) were not run through signoff. The count deck
run by hand at ff 3.63 V 85 C with wcs passives gave 16 resets, t_d 45.2 ns and a first step of 72.3 mV
at MEM; at ss 2.97 V -20 C with bcs passives 16 resets, t_d 52.1 ns and a smallest column step of 37.3 mV.

### Step mismatch

`signoff sim ... count --samples 8` at typical ran only three of its eight samples to the end. The
others failed in the board references (see below). Those three gave first steps of 59.2, 58.0 and 58.8 mV.
The count deck run by hand with the kit's mismatch libraries and seeds 1 to 8 (seed 2 failed its operating
point) gave first steps from 57.5 to 62.6 mV, a sigma of 3.1 % against 7.8 % in the first cut. The
staircase has the same shape on every seed: one factor per die, fitted at level 8, carries the nominal
levels to every level of that die within 0.6 mV at MEM, against 6.9 mV in the first cut. The trip offset
moves t_d between 46 and 56 ns over the same seeds at typical.

### Memory range

- A -3 sigma die at slow_cold keeps a smallest column step of 38.7 x 0.883 = 34.2 mV with the 3.9 %
  budget, above 30 mV.
- A +3 sigma die at ff 2.97 V 85 C reaches 1.588 + 1.117 x (2.394 - 1.588) = 2.488 V at level 16,
  under VDDH - 0.45 V = 2.52 V.
- The largest step at MEM is 70.4 mV (fast_hot), the smallest 46.4 mV (slow_cold), inside 45 to 75 mV.

### Step uniformity

The stretch figure is met at every corner: 3.3 to 4.0 % on COL_MEM, and 4.1 to 6.4 % at MEM from first to
fifteenth step. What is left is the memory capacitor itself, which gains about 8 % from 1.6 to 2.6 V
(memory_cv, typical); over the 0.7 to 1 V that the fifteen steps span it costs 4 to 6 %. The column
steps fall less because the MEM follower's gain rises with its input level. A MIM capacitor would remove
the rest but would move the step with the cap corner (plus or minus 10 %) against the MOS delay nodes.

### Other rows

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| comparator_dc margin_v | typical, slow_cold, fast_hot | 1.243, 1.149, 1.336 V | 0.3 V |
| comparator_dc margin_v | ss 3.63 V -20 C, ff 2.97 V 85 C | 1.262, 1.227 V | 0.3 V |
| noise input_mv | typical | 0.070 mV | 0.6 mV |
| trip offset_mv, 30 samples | typical | sigma 4.18 mV | 8 mV |
| sleep current_na, latch forced set | fast_hot | 2.61 nA, latch at 0 V | 50 nA |
| startup settle_us | typical, slow_cold, fast_hot | 2.03, 2.29, 1.78 us | 3 us |
| power integrating_uw | typical | 12.89 uW (VDDH 10.93, VDDL 1.97) | 14 uW, goal 12.5 |

Every count run had exactly one pulse a crossing (16 crossings, 16 pulses).

## Power

The integrating power is 12.89 uW, against the 12.5 uW goal. The count bench at typical, columns off,
draws 3.16 uA from VDDH (10.4 uW) for the channel. Per block, from a hand run of the count deck at typical
with a sense source in each block's supply: comparator 1.06 uA, bias 0.58 uA, reset counter 1.09 uA (of which 0.83 uA recharges PD,
0.13 uA is the steered pump and its hold path and 0.09 uA drives the 10 um reset switch), pulse chain
0.49 uA (0.12 uA of it in the reset timer). Three attempts at the goal:

1. Crowbar in the pulse chain. The first split version drew 13.6 uW in the channel alone, mostly in gates
   reading slow ramps (the clear buffer on D2 and a NAND reading D1). Long, narrow buffers, unstarved
   return edges and the reset timer brought the chain from 0.68 uA (first cut) to 0.49 uA.
2. References and logic. The two reference branches were removed (0.2 uA) and the arming, set and
   latch gates went to minimum width, about 0.1 uA.
3. Comparator tail at 3.5 units. It saves about 0.11 uA but puts t_d at 59.4 ns at slow_cold, with no room
   left, and the channel deck at slow_cold then failed its operating point at node vref. The tail stays at
   4 units, 0.23 uA above the first cut, because the count margin comes first.

The steered pump (about 0.11 uA always on) and the faster comparator use up what the other changes saved.

## Design failures

**Charge injection of the memory switch.** With the pump steered and a 0.1 uA source, the steps rose by
12 % along the exposure. The memory switch gave back more channel charge to MEM at turn-off than it took
at turn-on, because the hold switch closed before it at one edge and after it at the other. Fix: the
smallest switch (0.3u) and the same break-before-make order at both edges, which left 0.4 % (typical).

**Slow starving lines after wake-up.** With 4x gate area the starving lines took about 5 us to settle
and the first pulse was 12 % longer than the rest (typical). Fix: the MS5/MS6 start-up path, and no starved
return edges, which halves the gate area on the lines.

**A pump window timed by the clear.** Taking the window from CLR, with the return edges starved less than
the forward ones, made D2 turn round just above the buffer threshold. The window collapsed to a few
nanoseconds, 1.5 mV steps at slow_cold. Fix: the window is the whole time Q is set.

**Reset pulse spread over the corners.** A reset end detected on the starved D1 ramp gave 5.5 ns at
ff 2.97 V 85 C, where PD was still 15 mV short, and 13.6 ns at ss 3.63 V -20 C. A first timer that
detected at the NMOS threshold left PD 9 mV short at ss 3.63 V -20 C. Fix: the weak-PMOS timer detected at
mid-rail, whose delay follows the reset switch, and a 10 um switch.

**Timer detector at mid-rail.** TIMER kept rising slowly after it crossed, so its inverter drew about
0.15 uA. Fix: XM69 lifts TIMER to VDDH once DONE_B falls.

**Steps larger at the fast corner.** With a full-strength pull-down in the second stage, D2 started to
rise only once D1 was below the NMOS threshold, so the window followed Vth. The first step was 13 % larger
at ff 2.97 V 85 C than at slow_cold, too much for both the memory floor and the ceiling. Fix: XM26 is weak
(0.3u/2u), so D2 starts near mid-rail of D1 and the ratio fell to 7 %.

**Operating point at slow_cold.** The channel deck at slow_cold stopped with "timestep too small" at node
vref for one combination of sizes (tail 3.5 units with XM69), as in the first cut's review. The chosen
sizes run at every corner. It is not fixed at its cause.
