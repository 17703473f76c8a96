Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan and the specification added two cases (C1, C2).
The table keeps each finding with the failing case, its severity, what we did, and the test or run that covers it.
Benches are named as in ``signoff/binwell.toml``; "pending" means the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At fast_hot the first stage only falls to VREF minus VGS, above the switching point of a plain hv inverter,
       so no pulse fires.
     - serious
     - PMOS common-source second stage with an NMOS current-source load, then the inverter. Its threshold sits
       near the first stage's balanced level, about 1 V above the tripped level.
     - ``comparator_dc`` at typical, slow_cold and fast_hot, row comparator_margin (at least 0.5 V); ``count`` at
       fast_hot; ``make crossings`` runs comparator_dc at ss / 3.63 V / -20 C.
   * - R2
     - Input-referred noise integrated to 1 GHz is over 1 mV with any tail current the power row allows.
     - serious
     - The figure is the first stage's output noise from 1 kHz to 1 GHz over its low-frequency gain squared,
       printed beside the sampling-plus-slewing hand estimate.
     - ``noise``; ``tests/test_noise.py`` integrates 4kTR over a known band.
   * - R3
     - A reference read with the reset still on misses the release kick, so the decode reads low at 10 nA.
     - serious
     - The reference is sampled t_rr after the release, the decode uses T_s - t_rr, and both resets share one
       final driver in ``reset_counter``.
     - ``tests/test_decode.py`` (synthetic kick, the held-reset read fails); ``sweep`` points at 10 and 20 nA.
   * - R4
     - The decode counted the comparator delay twice.
     - serious
     - Q_th runs from the release level to the crossing, t_d from the crossing to the next release, tabulated at
       three ramp slopes.
     - ``tests/test_decode.py`` (known current, 60 ns delay, 50 ns pulse, m = 15, within 0.1 %; the double count
       fails); ``sweep`` prints the error against m.
   * - R5
     - A latch that powers up set, or a WAKE that falls during a pulse, leaves the reset switch on through sleep.
     - serious
     - WAKE_H low clears the pulse latch (the clear wins), holds the reset and pump switches off and parks the
       delay chain. Once VDDH is up, WAKE_H is held low while VDDL is absent; while VDDH itself ramps, WAKE_H
       can rise with it for a moment and the bias starts briefly, and the macro is asleep once VDDH is up.
     - ``sleep`` starts with the latch forced set; ``wake_drop`` drops WAKE_H in the middle of a reset pulse,
       row wake_drop_current (at most 50 nA, every corner); ``support_shifter``, row shifter_sleep_clamp;
       ``support_sleep`` powers VDDH up with VDDL at 0 and reads WAKE_H after the ramp, row
       sleep_wake_h_without_vddl (slow_cold).
   * - R6
     - WAKE low did not reset the sequencer, so a short sleep left it in DONE with a stale sample.
     - serious
     - The asynchronous reset is WAKE low or VDDL_SW not good, released through a two-flop synchroniser;
       SAMPLE and READY are gated by WAKE in always-on gates.
     - ``cycle`` runs two cycles with 1 us of sleep between; ``logic`` drops RESET_N in every state.
   * - R7
     - The count margin ignored the pixel's own load on PD.
     - serious
     - The bench photodiode is an ideal 1 pF, and t_d is kept near 100 ns.
     - ``count`` prints m, the time of the 15th crossing and C_pd.
   * - R8
     - A narrow header lets VDDL_SW dip on clock edges, and the power-good detector could reset the sequence.
     - serious
     - Wide header, decoupling on VDDL_SW, detector with hysteresis. With the host's 5 ns clock edges the rail
       fell to 0.914 VDDL at fast_hot on 14 pF; 38 pF now (``doc/design_failures.md``).
     - ``droop`` (transistor sequencer, the host's 5 ns clock edges, from a cold supply) at typical and
       fast_hot, rows droop_vddl_sw, droop_deassertions, droop_en_loop and droop_samples; ``support_sleep``
       (2 ns edges, which its deck states) the same rows at slow_cold; ``make crossings``. The whole-macro runs
       co-simulate the logic, which draws no clock charge, so they print no rail figures (E1).
   * - R9
     - A slow bias leaves the columns unsettled and the reset pulse short at the extremes.
     - serious
     - Bias on rppd, sinks of 32 bias units (5 uA at slow_cold, where the reference is 0.75 of typical), a MIM
       capacitor on VBN_SINK against the sinks' switching kick, a reset switch sized for the shortest pulse.
       The core took about 0.4 us to absorb the kick, which left COL_MEM 5.4 mV from its final value at SAMPLE;
       the memory sink now holds its gate through READ, and the MIM moved to that hold
       (``doc/design_failures.md``).
     - ``cycle`` at every corner, row column_settling (COL_MEM within 1 mV); ``support_sink`` at slow_cold, rows
       sink_current (at least 5 uA), sink_settling_pd and sink_settling_mem (within 1 mV).
   * - R9a
     - COL_PD sat 5 mV short at the signal sample, so 10 nA read +3.9 % without the decode's dark offset term.
     - serious
     - Cascode switch in each sink's drain, gated by SINK_EN_L; XMH 0.75 um.
     - ``sweep``, rows linearity and column_settling_pd, every corner.
   * - R10
     - A 35 mV step at MEM is under 30 mV on COL_MEM after the follower.
     - serious
     - Steps of 45 to 75 mV at MEM, judged on COL_MEM.
     - ``count`` prints each step at MEM and on COL_MEM.
   * - R11
     - The power budget left out the sequencer's clock energy and the crowbar current of the output stage.
     - minor
     - Budgeted; the second stage draws current only while tripped.
     - ``power`` prints VDDH and VDDL power apart.
   * - R12
     - An lv always-on gate leaks more than its share of the sleep budget.
     - minor
     - Every always-on gate is built from hv devices.
     - ``sleep`` prints each supply's current; ``support_leak`` at fast_hot, rows sleep_leak_bias and
       sleep_leak_shifters.
   * - R13
     - CI time left out the planted faults.
     - minor
     - Faults aim at short benches; the sweep runs three points at a time.
     - The CI run is timed and its times are kept in the closing notes of each landing.
   * - R14
     - The memory capacitor is only weakly in accumulation at 1.4 V.
     - minor
     - VRSTM = 1.6 V and a step table taken at each corner.
     - ``count`` prints step_spread_pct; ``memory_cv`` at every corner, row memory_accumulation (capacitance at
       1.6 V at least 0.9 of that at 2.6 V).
   * - R15
     - A trip just before EN_LOOP falls can leave a runt pulse and a part step.
     - minor
     - Regenerative set, armed again only after the comparator lets go; the decode flags a read more than a
       quarter step from a table level.
     - ``tests/test_decode.py`` flags off-table reads; ``make runt`` (the ``runt`` bench of
       ``signoff/runt/runt.toml``) slides the last trip across EN_LOOP's fall, recorded in ``doc/runt.md``.
   * - C1
     - Mirror mismatch scales every memory step on a die, so a nominal step table can misread the count at
       800 nA, and no bench runs mismatch on the channel.
     - serious
     - The decode can scale its step table per die from the calibration exposure of known current.
     - ``tests/test_decode.py`` covers the scaling; ``mismatch`` runs fixed-seed dies of the channel at
       typical and decodes 10 nA and 800 nA with each die's own calibration.
   * - C2
     - The host could not tell from SAMPLE when either column read is valid.
     - serious
     - SAMPLE pulses once for each read, and its rising edge is the sampling instant. Resets, SEL and the sinks
       stay unchanged for one further cycle after each sample.
     - ``logic`` checks the read sequence cycle by cycle; ``cycle`` samples the columns on SAMPLE's rising edges
       alone.

Review of the first cut
-----------------------

The first cut was run and read again before the corners were closed. L1 to L4 came from its runs, D1 to D5 from a
reading of the per-die calibration in the plan, and V1 to V12 from a review of the first cut's files and runs.
Where one fix covers several cases, the later rows name the earlier one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1, V1
     - Eight mismatch dies at typical spread the first memory step by 7.8 % sigma. With the nominal step table a
       die 5 % small decodes 800 nA as m = 15 (-6.6 %) and one 11.6 % large as m = 18 (+13.5 %), with no flag.
     - serious
     - The pump and starving mirror devices get four times the gate area in length. The calibration exposure at
       500 nA identifies its count from its known current and residual, scales the die's step table from its
       memory read and fits the die's Q_th. Every memory read is taken against the same die's MEM reset sample.
     - ``tests/test_decode.py`` (dies 5 % small and 11.6 % large decode 800 nA within 0.1 %; the nominal table
       miscounts); the ``mismatch`` bench (eight fixed-seed dies at typical, both ends of the range, row
       channel_mismatch and channel_mismatch_flags).
   * - D2
     - At 7.8 % sigma a -3 sigma die has a 28.6 mV column step at slow_cold and a +3 sigma die puts level 16 above
       VDDH - 0.45 V at ff, 2.97 V, 85 C.
     - serious
     - Step sigma cut by area, as L1.
     - ``mismatch`` prints each die's smallest column step and top memory level; ``make crossings`` runs count at
       ff, 2.97 V, 85 C.
   * - D3
     - One scale factor cannot carry a die's table when the pump dumps charge that does not scale with the mirror.
     - serious
     - The pump holds its switched node between pulses, so every step on a die carries the same charge.
     - ``mismatch`` decodes 800 nA on every die; ``count`` prints step_spread_pct.
   * - D5
     - A per-die gain moves the low end by the die's trip offset (10 and 20 nA read 2.6 % high at slow_cold).
     - serious
     - The calibration fits the die's threshold charge in place of a gain.
     - ``tests/test_decode.py`` (a die with its trip 24 mV high and t_d 8 ns long: the gain moves 10 nA by 2.6 %,
       the Q_th fit does not); ``mismatch`` at 10 nA.
   * - L2, V3
     - The whole macro stops at slow_cold ("timestep too small", naming VREF) in the two-cycle and wake-up runs.
     - serious
     - VREF and VRSTM come from a board reference with 1 kohm and 1 nF at the pad. The named node is only the
       matrix's first unknown; the sequencer alone, powered up from zero at slow_cold, stops the same way. Closed
       by M1: the whole-macro runs co-simulate the sequencer.
     - ``cycle`` and ``wake`` at every corner (function, wake_up).
   * - V2
     - A row pending for slow_cold covered it at every corner, so a regression at fast_hot or typical would still
       end SIGNOFF OPEN.
     - serious
     - Rows of our own configuration hold the corners that pass while the row is pending.
     - function_fast_hot and wake_up_passing_corners held function and wake_up until M1 closed them at slow_cold;
       no row is pending for one corner now.
   * - L3, V4
     - Five mutations of the measurement code (Q_th doubled, the crossing on the rising edge, min turned to max,
       the crash guard removed, the worse cycle taken as the better) passed every test.
     - serious
     - Known-answer tests on synthetic waveforms for loop_events, step_levels, the follower transfers,
       calibration_record, log_faults and every figure pick, both orders, garbled input.
     - ``tests/test_channel.py``, ``tests/test_bench_figures.py``, ``tests/test_sim.py``; each mutation fails at
       least two tests.
   * - V5
     - Swapped PD reads decoded with no flag; reset_delay took NaN or a negative current; gain_calibrate(-1) used
       the last point; benches fell back to a corner named "unknown"; count dropped figures below 15 crossings; an
       open pulse printed nan.
     - serious
     - Each fails or flags. A fall of PD below its release level at the signal sample beyond the kick is
       flagged; the gain point is gone; a missing corner, a short count and an open pulse raise.
     - ``tests/test_decode.py``, ``tests/test_bench_figures.py``, ``tests/test_sim.py``.
   * - D1, V6
     - The count bench and the block runs kept SEL and the sinks on while integrating, which the sequencer never
       does, and a step read at MEM would pass a 36 mV step that is 29 mV on the column.
     - serious
     - Block runs and count keep the columns off while integrating. Levels are taken at MEM and mapped to COL_MEM
       through the MEM follower's transfer from a run at the same corner; count checks the mapped top level
       against the COL_MEM read at SAMPLE.
     - ``count`` prints the mapped steps, col_mem_top_v, col_mem_sample_v and top_difference_mv.
   * - V7
     - The comparator benches biased the pulse chain from ideal 100 nA sources with the bias block's outputs
       open; startup loaded the bias with copies unlike the cells; support_sleep stood in for the sequencer; the
       bench surroundings were written three times.
     - serious
     - The comparator benches drive the pixel from the bias block (``benches/comparator_bench.inc``); startup and
       support_sleep use the real cells and sequencer; the board references, photodiode and column loads are in
       ``benches/references.inc``, ``pixel_board.inc``, ``columns.inc`` and ``macro_common.inc``.
     - ``trip``, ``noise``, ``comparator_dc``, ``startup``, ``support_sleep``.
   * - V8
     - At slow_cold m = 15 exactly, and at ss, 3.63 V, -20 C t_d was 95.7 ns with the 15th crossing at 18.81 us;
       integrating power was 13.0 of 14 uW. Extraction adds capacitance to every node of the loop.
     - serious
     - Margin on the schematic before drawing: m = 16 at every corner and crossing (``doc/pixel_sizing.md``).
       Extracted, the wiring took the 16th crossing at typical and slow_cold and put the power at 15.6 uW;
       the comparator tail went from 4 to 1.5 units, which keeps the 15th crossing 0.6 us before EN_LOOP
       falls at slow_cold and the power at 13.9 uW, and leaves m = 15 at every corner (design failures,
       "Extracted pixel").
     - ``count`` and ``power`` on the extracted pixel; ``make crossings`` (on the schematic, pending).
   * - V9
     - CI printed no list of what is open, since rows under keys with no colon are not signoff's.
     - minor
     - ``.ci/run`` prints ``signoff/pending`` at its end.
     - The CI log.
   * - V10
     - The README named its run by date only and the failure notes no longer matched the netlists.
     - minor
     - Every figure touched here names the commit of its run; the notes were corrected.
     - Reading the README and ``doc/``.
   * - V11
     - The step spread (stretch row) was 17.5 % at typical and 21.2 % at ss, 3.63 V, -20 C.
     - minor
     - The pump of D3 removes the charge dump; the memory capacitor's own 8 % gain from 1.6 to 2.6 V remains.
     - ``count`` prints step_spread_pct.
   * - L4, D4, V12
     - CI took 45 minutes before any extraction; the two-cycle run, one process of about 55 simulated
       microseconds, costs 0.9 CPU-minute a microsecond.
     - serious
     - The run saves only the vectors that figures use, runs beside its block runs, and the macro decks use a
       truncation tolerance of 20 (most time points resolved the sequencer's clock edges). The mismatch dies
       run in parallel. The CI run of 53c09e5 took 2190 s, its two-cycle run with the transistor sequencer 33.7
       minutes. With the sequencer co-simulated (M1), the channel decks at a truncation tolerance of 20, xtrtol
       in the macro decks, our longest rows first and the drawn blocks' configurations beside the macro's
       (``doc/design_failures.md``, "CI time"), the CI run of 9a21cc4 took 1496 s.
     - The CI run's wall time and each bench's CPU time (cpu_s, printed by every command bench), in the closing
       note of the landing.

Review of the second cut
------------------------

The second cut (corners closed, the pixel core drawn and extracted) was run from a clean clone, and a fresh
reviewer then read the plan's change to co-simulated logic against the project and a prototype deck. M1 to M4
come from the runs, E1 to E4 from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The transistor sequencer, powered up from zero at slow_cold, stops ngspice with "timestep too small" at a
       clock edge, so function and wake-up had no slow_cold figure, and the two-cycle run at typical took 34
       minutes, which kept CI at 36.5 minutes.
     - serious
     - cycle and wake co-simulate the sequencer's gate-level netlist, from the synthesis run that writes its
       transistor netlist, in Icarus inside ngspice (``spice/sequencer_cosim.spice`` under ``macro_cosim``).
       Every analog block stays transistors, the pixel extracted. The attempts inside the transistor
       simulation are in ``doc/design_failures.md``; the co-simulated runs beside the transistor ones at typical
       and fast_hot are in ``doc/cosim_compare.md``.
     - ``cycle`` and ``wake`` at every corner (function, wake_up); ``droop`` and ``support_sleep`` run the
       transistor sequencer, each at its own corners; ``logic`` runs the self-checking bench on the gate-level
       netlist too (row logic_bench_gates).
   * - M2
     - signoff printed "not run, as no row uses them" for wake_drop, memory_cv, support_sink, support_shifter,
       support_sleep, support_leak, sequencer_tran and comparator_dc, several of them the covering runs of R1,
       R5, R8 and R9.
     - serious
     - Each covering run has rows of our own configuration at the corners its finding concerns (R1, R5, R8, R9,
       R12, R14 above). sequencer_tran was taken out: droop runs the same transistor sequencer through a whole
       sample cycle and checks the sequence at the shifters. wake_drop had never run to its end: its
       measuring window ended on the run's last point, which it now passes by 0.5 us.
     - The rows named in the table above.
   * - M3
     - The startup bench's power-down release converged only through ngspice's transient fallback, so its
       figure rested on an undefined starting state.
     - serious
     - The deck starts with uic from zero: VDDH ramps up over 1 us with WAKE_H held low, the bias sleeps for
       4 us, and WAKE_H rises at 5 us. The supply-ramp case is unchanged.
     - ``startup`` at every corner (bias_startup), with no fallback note.
   * - M4
     - The README said that the count extends the well 16 times at 800 nA; the extracted pixel counts 15 at
       every corner.
     - minor
     - The README's figures come from the CI run that it names.
     - Reading the README.
   * - E1
     - Co-simulated logic draws no clock charge, so the two-cycle run's lowest VDDL_SW would read about 1.0
       whatever the decoupling, and R8 would lose its covering run.
     - serious
     - ``droop``: the sleep switch, transistor sequencer and shifters from a cold supply with the host's 5 ns
       clock edges, at typical and fast_hot. ``support_sleep`` keeps 2 ns edges at slow_cold, where 5 ns edges
       stop ngspice, and says so. cycle no longer prints rail figures.
     - droop_vddl_sw (at least 0.95 VDDL), droop_deassertions (none), droop_en_loop, droop_samples; the same
       rows on support_sleep at slow_cold.
   * - E2
     - signoff takes a deck's own definition of a listed cell out, and in a command bench defines it first, so a
       co-simulated view named sequencer would be replaced by the transistor cell with only a warning.
     - serious
     - The co-simulated view is its own subcircuit, never a signoff cell; cycle and wake leave ``sequencer`` out
       of their cells. The run code fails a log with "redefinition of .subckt".
     - ``tests/test_sim.py`` (the warning line fails a run); the cycle and wake logs carry the line that the
       compiled netlist prints when Icarus runs it, and the run code fails a co-simulating run without it.
   * - E3
     - ngspice lowers the case of a path in sim_args, and a d_cosim that cannot open its file holds its outputs
       at zero while ngspice exits 0.
     - serious
     - The run code links ``build/sequencer_cosim.vvp`` (``make cosim``, which ``.ci/run`` calls) into each run
       folder under a lower-case name, and fails a log with "Unable to open input file" or d_cosim's count
       mismatch.
     - ``tests/test_sim.py``: each line fails a run; the link is made under its lower-case name from a folder
       with capitals; a missing compiled file fails.
   * - E4
     - CLK and RESET_N saw only the bridges and a wire estimate, not the 18 flop pins that they drive.
     - minor
     - The co-simulated view loads CLK with 49.9 fF and RESET_N with 91.6 fF, 18 times the CLK and RESET_B pin
       capacitance of sg13g2_dfrbpq_1 in the kit's typical Liberty.
     - ``wake`` at every corner.


Review of the count margin
--------------------------

Thirty fixed-seed dies of the second cut were run at slow_cold and typical outside the project (H1), and a
fresh reviewer then read the plan for the count's margin (G1 to G5). The records are in
``doc/count_margin.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - At slow_cold and 800 nA, dies count 14: their dead time passes about 161 ns and the 15th pulse comes
       after EN_LOOP falls. The mismatch bench ran only at typical, where no die fails.
     - serious
     - A faster tail (3.5 units), with matching area in its reference: bias XM1 and XM2 at 4 um length. Paid
       for by gating the clock of the twelve held sequencer flops and drawing PULSE, PUMP and Q short.
     - count_margin, count_margin_dies and count_dies at slow_cold; ``make dies`` (30 seeds, slow_cold and
       typical).
   * - G1
     - The margin was stated on two events, the 15th crossing and the 15th pulse, which disagree.
     - minor
     - The margin is held on the 15th crossing, which the count benches print: 19.5 us, 135 ns of dead time.
     - count_margin_dies.
   * - G2
     - The power ledger counted every extracted net as switching at each reset.
     - serious
     - One measured number a lever on the power bench at typical: clock gating -1.006 uW (VDDL), the short
       nets -1.110 uW (VDDH), the tail's two units the rest (``doc/count_margin.md``, Power).
     - integrating_power.
   * - G3
     - An eight-die row at slow_cold would pass the failing design with a probability of 0.58 to 0.82.
     - serious
     - A row on the nominal die's 15th crossing (19.0 us, t_d within 100 ns), and a twelve-die row on the
       latest 15th crossing (19.5 us), both shown failing on fed389c.
     - count_margin, count_margin_dies.
   * - G4
     - The worst of 30 dies is not a stable figure, and fixed seeds deal every die again after any change.
     - serious
     - The record prints mean, sigma, mean + 3 sigma with sigma 15 % high, and the worst die; runs are
       compared as distributions.
     - ``make dies``; ``binwell/dies.py`` and its tests.
   * - G5
     - Matching area on the input pair or mirror costs more count than it buys.
     - serious
     - The attribution put 9.9 ns a sigma on bias XM1 and 5.1 ns on the core pair, against 4.5 ns each for
       the pair and mirror, which stay as drawn. The area went into the core pair and the tail.
     - ``make attribution``; bias_startup at every corner.

Review of the channel model
---------------------------

A reviewer with no part in the model read the model, its bench, its records and the logic bench around it,
and worked cases through them in Icarus on one core, with no transistor run. Each finding below came with
its failing case; the tests named are in ``tests/test_model.py`` and ``tests/test_decode.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The trip offset was moved into the delay tables only at their three currents. Between and below them
       the model's reset did not take Q_th + I t_d(I): with V_os = -8 mV an ideal channel decoded -0.38 % at
       50 nA against its own record, and the dies' worst points at 55.6 nA came mostly from this.
     - minor
     - The file keeps Q_th, t_d and t_c as measured from the crossing of VREF; the model adds C_pd V_os / I at
       its own current, held at zero where a large negative offset leaves less.
     - test_trip_offset_keeps_the_charge_of_a_reset_between_table_currents (both signs, four currents).
   * - M2
     - A wrong sign of the trip offset, linear in place of log interpolation, the wrong end held flat, and
       MEM held at its table's top all passed the model's tests.
     - minor
     - Tests that fail on each slip: the reviewer's mutated copies of the model failed them, and after the fix
       of M1 both trip-offset slips, planted again, failed ten of the model's tests.
     - test_trip_offset_of_either_sign_keeps_the_count,
       test_delays_between_and_beyond_the_table_follow_the_decode,
       test_memory_past_the_table_goes_on_with_its_last_step.
   * - M3
     - The decode refined t_d only once: reads made from its own equation at 700 nA (m = 14, sloped t_d)
       decoded -0.026 %.
     - minor
     - The decode solves t_d(I) and I together by fixed-point steps to 1e-12, failing if they do not settle.
     - test_decode_solves_its_equation_with_a_sloped_dead_time.
   * - M4
     - A parameter file with its delay table reversed, or C_pd in pF, ran with no error and counted nothing.
     - minor
     - Range and order checks in both readers, and a pulse must start between its crossing and its release.
     - test_parameter_file_rejects_order_and_unit_slips, test_parameter_file_faults.
   * - M5
     - The calibration record said "schematic" for block runs on the extracted pixel.
     - minor
     - The record carries the source that the netlist shows.
     - test_calibration_record_known_answer.
