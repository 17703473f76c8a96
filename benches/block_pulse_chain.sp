pulse chain in the self-reset loop at 800 nA, pulses against photodiode crossings, reset pulse and pump window
.include ../spice/comparator.spice
.include ../spice/reset_counter.spice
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
xdut trip_b en_loop wake vbn_starve vbp_starve pulse pump vddh 0 pulse_chain
xcounter pd mem pulse pump rst rst wake vbp_pump vbn_starve vrstm vddh 0 reset_counter

.tran 1n 7u

.control
set num_threads=1
run
let half = v(vddh)[0]/2
let t = time
let late = t gt 1.2u

* pulses and crossings after the global reset, counted on every time point
let high = v(pulse) gt half
let below = v(pd) lt v(vref)
let points = length(t)
let rises = high[1,points-1] gt high[0,points-2]
let falls = below[1,points-1] gt below[0,points-2]
let counted = late[1,points-1]
let pulses = mean(rises*counted)*(points-1)
let crossings = mean(falls*counted)*(points-1)
let pulses_per_trip = pulses/crossings
echo "pulses = $&pulses"
echo "crossings = $&crossings"
echo "pulses_per_trip = $&pulses_per_trip"

* the second self-reset: its reset pulse and its pump window
meas tran width_s trig v(pulse) val=$&half rise=2 targ v(pulse) val=$&half fall=2
meas tran window_s trig v(pump) val=$&half rise=2 targ v(pump) val=$&half fall=2
let pulse_ns = width_s*1e9
let window_ns = window_s*1e9
echo "pulse_ns = $&pulse_ns"
echo "window_ns = $&window_ns"
.endc
.end
