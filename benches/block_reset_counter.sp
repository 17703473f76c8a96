reset counter in the self-reset loop at 800 nA, PD restore and one memory step
.include ../spice/comparator.spice
.include ../spice/pulse_chain.spice
.include ../spice/bias.spice

* SUPPLY AND REFERENCES
vdd vddh 0 {vdd}
vwake wake_src 0 {vdd}
rwake wake_src wake 1k
xbias wake vddh vbn_comp vbn_starve vbp_starve vbp_pump vbn_sink vbn_hold vddh 0 bias
vref vref_src 0 {vdd-0.9}
rref vref_src vref 1k
cref vref 0 1p
vrstm vrstm_src 0 1.6
rrstm vrstm_src vrstm 1k
crstm vrstm 0 1p

* PHOTODIODE
cpd pd 0 1p
ipd pd 0 800.01n
xclamp pd 0 0 0 sg13_hv_nmos w=2u l=0.45u

* CONTROLS
* The global resets hold PD and MEM until 1 us, then the loop runs on its own.
ven en_src 0 {vdd}
ren en_src en_loop 1k
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rrst rst_src rst 1k

* LOOP
xcomp pd vref wake vbn_comp pulse trip_b vddh 0 comparator
xchain trip_b en_loop wake vbn_starve vbp_starve pulse pump vddh 0 pulse_chain
xdut pd mem pulse pump rst rst wake vbp_pump vbn_starve vrstm vddh 0 reset_counter

.tran 1n 5u

.control
set num_threads=1
run
let half = v(vddh)[0]/2

* The global reset holds the same switch on against the same photocurrent, so its PD level is
* the one a long enough pulse reaches.
meas tran pd_held_v find v(pd) at=0.99u
meas tran start_s when v(pulse)=$&half rise=2
meas tran end_s when v(pulse)=$&half fall=2
meas tran pd_end_v find v(pd) at=end_s
let shortfall_mv = (pd_held_v - pd_end_v)*1e3
echo "shortfall_mv = $&shortfall_mv"

* MEM from the second pulse's start to 100 ns after its pump window has closed
meas tran window_end_s when v(pump)=$&half fall=2
meas tran mem_before_v find v(mem) at=start_s
meas tran mem_after_v find v(mem) at={window_end_s+100n}
let mem_step_mv = (mem_after_v - mem_before_v)*1e3
echo "mem_step_mv = $&mem_step_mv"
.endc
.end
