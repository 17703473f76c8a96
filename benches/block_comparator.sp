comparator first-stage margin against the second-stage threshold
.include ../spice/pulse_chain.spice
.include ../spice/bias.spice

* SUPPLY AND INPUTS
vdd vddh 0 {vdd}
vwake wake 0 {vdd}
vref vref 0 {vdd-0.9}
vpd pd vref 0
cpd pd 0 1p

* BIAS
xbias wake vddh vbn_comp vbn_starve vbp_starve vbp_pump vbn_sink vbn_hold vddh 0 bias

* COMPARATOR AND ITS LOAD
xdut pd vref wake vbn_comp pulse trip_b vddh 0 comparator
xload trip_b 0 wake vbn_starve vbp_starve pulse pump vddh 0 pulse_chain

.control
set num_threads=1

* PD - VREF SWEEP
dc vpd -0.1 0.1 0.05m
let half = v(vddh)[0]/2
meas dc tripped_level_v find v(xdut.out1) at=-0.05
meas dc threshold_v find v(xdut.out1) when v(xdut.stage2)=half
let margin_v = threshold_v - tripped_level_v
echo "margin_v = $&margin_v"
.endc
.end
