sleep switch with the sequencer and shifters: wake-up, supply droop, supply-good thresholds and sleep current
.include ../spice/sleep_switch.spice
.include ../spice/level_shifter.spice
.include ../build/sequencer.spice

* SUPPLIES
* VDDL is absent for the first 1.5 us, and the host removes it again at 147.5 us, WAKE with it.
* VDDH ramps up from zero in 0.5 us and the run starts with uic, as the whole-macro benches do:
* started from its operating point at the ff, 2.97 V, 85 C crossing, the first time step failed,
* since the non-quasi-static long devices' channel charge does not start where the operating point
* leaves it (doc/design_failures.md).
vdd vddh 0 pwl(0 0 0.5u {vdd})
vddl vddl 0 pwl(0 0 1.5u 0 2u {vddl} 147.5u {vddl} 148.5u 0)

* HOST
* WAKE and the clock reach the rig through 1k. The clock runs one whole sample cycle and then stops,
* so the brown-out below costs little. Its edges take 2 ns, not the host's 5 ns: with 5 ns edges the
* slow_cold run stops with "timestep too small" at a clock edge between 5 and 9 us. A 2 ns edge takes
* most of the flops' crowbar charge away, so this run holds the droop rows at slow_cold only, and the
* droop bench holds them with 5 ns edges at typical and fast_hot.
vwake wake_src 0 pwl(0 0 2.5u 0 2.505u {vddl} 122.5u {vddl} 122.505u 0 137.5u 0 137.505u {vddl} 147.5u {vddl} 148.5u 0)
vclk clk_src 0 pulse(0 {vddl} 0.1u 2n 2n 248n 500n 67)

.include sleep_rig.inc

* BROWN-OUT
* From 37.5 us an NMOS switch and about 100 ohm of rsil pull VDDL_SW against the header
* towards a source that falls from VDDL to 0 V over 40 us and returns, to find both thresholds.
vbrown brown_src 0 pwl(0 {vddl} 37.5u {vddl} 77.5u 0 117.5u {vddl})
xrbrown brown_src brown 0 rsil w=1u l=14u
vbrown_gate brown_gate 0 pwl(0 0 36.5u 0 36.6u {vdd} 118.5u {vdd} 118.6u 0)
xbrown vddl_sw brown_gate brown 0 sg13_hv_nmos w=20u l=0.45u ng=4

.tran 10n 157.5u uic

.control
set num_threads=1
run
meas tran vh_mid find v(vddh) at=1u
meas tran vl_mid find v(vddl) at=2.4u
let vhalf = vh_mid/2
let vlhalf = vl_mid/2

* WAKE_H WITHOUT VDDL
meas tran wake_h_absent find v(wake_h) at=1.4u
meas tran wake_h_lost find v(wake_h) at=155.5u
let wake_h_no_vddl_v = max(wake_h_absent, wake_h_lost)
echo "wake_h_no_vddl_v = $&wake_h_no_vddl_v"

* WAKE AND RESET EDGES
meas tran t_wake trig v(wake) val=$&vlhalf rise=1 td=2u targ v(wake_h) val=$&vhalf rise=1
meas tran t_reset trig v(wake) val=$&vlhalf rise=1 td=2u targ v(reset_n) val=$&vlhalf rise=1
meas tran t_wake_fall trig v(wake) val=$&vlhalf fall=1 td=121.5u targ v(wake_h) val=$&vhalf fall=1
meas tran t_reset_fall trig v(wake) val=$&vlhalf fall=1 td=121.5u targ v(reset_n) val=$&vlhalf fall=1 td=121.5u
let wake_h_rise_ns = t_wake*1e9
let reset_n_rise_ns = t_reset*1e9
let wake_h_fall_ns = t_wake_fall*1e9
let reset_n_fall_ns = t_reset_fall*1e9
echo "wake_h_rise_ns = $&wake_h_rise_ns"
echo "reset_n_rise_ns = $&reset_n_rise_ns"
echo "wake_h_fall_ns = $&wake_h_fall_ns"
echo "reset_n_fall_ns = $&reset_n_fall_ns"

* SEQUENCER SUPPLY WHILE CLOCKED
* From the reset release to the last clock edge; RESET_N must stay high throughout.
meas tran t_release when v(reset_n)=$&vlhalf rise=1
let t_after = t_release + 10n
meas tran sw_min min v(vddl_sw) from=$&t_release to=33.7u
meas tran sw_min_at min_at v(vddl_sw) from=$&t_release to=33.7u
meas tran reset_n_min min v(reset_n) from=$&t_after to=33.7u
let vddl_sw_min_ratio = sw_min/vl_mid
let vddl_sw_min_us = sw_min_at*1e6
let reset_n_awake_min_ratio = reset_n_min/vl_mid
echo "vddl_sw_min_ratio = $&vddl_sw_min_ratio"
echo "vddl_sw_min_us = $&vddl_sw_min_us"
echo "reset_n_awake_min_ratio = $&reset_n_awake_min_ratio"

* SEQUENCE THROUGH THE SHIFTERS
meas tran en_loop_time trig v(en_loop) val=$&vhalf rise=1 targ v(en_loop) val=$&vhalf fall=1
let en_loop_us = en_loop_time*1e6
echo "en_loop_us = $&en_loop_us"
meas tran sample_width trig v(sample) val=$&vlhalf rise=1 targ v(sample) val=$&vlhalf fall=1
meas tran ready_on find v(ready) at=35.5u
let sample_width_ns = sample_width*1e9
let ready_on_v = ready_on
echo "sample_width_ns = $&sample_width_ns"
echo "ready_on_v = $&ready_on_v"

* SUPPLY-GOOD THRESHOLDS
meas tran v_good_fall find v(vddl_sw) when v(reset_n)=$&vlhalf fall=1 td=36.5u
meas tran v_good_rise find v(vddl_sw) when v(reset_n)=$&vlhalf rise=1 td=77.5u
let good_fall_ratio = v_good_fall/vl_mid
let good_rise_ratio = v_good_rise/vl_mid
echo "good_fall_ratio = $&good_fall_ratio"
echo "good_rise_ratio = $&good_rise_ratio"

* SLEEP
meas tran sample_sleep max v(sample) from=123u to=137.5u
meas tran ready_sleep max v(ready) from=123u to=137.5u
let gated_max_v = max(sample_sleep, ready_sleep)
echo "gated_max_v = $&gated_max_v"

* SUPPLY CURRENTS
* Awake with the clock stopped, before the brown-out, and asleep 10 us after WAKE falls.
meas tran i_awake avg i(vdd) from=34.5u to=36.5u
meas tran i_awake_l avg i(vddl) from=34.5u to=36.5u
meas tran i_vddh avg i(vdd) from=132.5u to=137.4u
meas tran i_vddl avg i(vddl) from=132.5u to=137.4u
let awake_vddh_na = -i_awake*1e9
let awake_vddl_na = -i_awake_l*1e9
let sleep_vddh_na = -i_vddh*1e9
let sleep_vddl_na = -i_vddl*1e9
echo "awake_vddh_na = $&awake_vddh_na"
echo "awake_vddl_na = $&awake_vddl_na"
echo "sleep_vddh_na = $&sleep_vddh_na"
echo "sleep_vddl_na = $&sleep_vddl_na"
.endc
.end
