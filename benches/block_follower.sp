follower small-signal gain at mid-range with its column sink
.include ../spice/bias.spice
.include ../spice/column_sink.spice

* SUPPLY AND BIAS
vdd vddh 0 {vdd}
vwake wake 0 {vdd}
xbias wake vddh vbn_comp vbn_starve vbp_starve vbp_pump vbn_sink vbn_hold vddh 0 bias

* FOLLOWER ON ITS COLUMN
* PD runs from VDDH down to VREF, 0.9 V below it, so the middle of its range is VDDH - 0.45 V.
vmid mid 0 {vdd-0.45}
vin in mid 0
vsel sel 0 {vdd}
vsel_b sel_b 0 0
vsink_en sink_en 0 {vddl}
xdut in col sel sel_b vddh 0 follower
xsink col sink_en vbn_sink 0 column_sink
ccol col 0 1p

.control
set num_threads=1
dc vin -0.1 0.1 10m
meas dc col_low find v(col) at=-0.05
meas dc col_high find v(col) at=0.05
meas dc col_mid_v find v(col) at=0
let gain = (col_high - col_low)/0.1
echo "gain = $&gain"
echo "col_mid_v = $&col_mid_v"
.endc
.end
