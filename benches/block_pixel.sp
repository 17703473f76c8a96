pixel self-reset loop at 800 nA, memory steps read on COL_MEM
.include ../spice/bias.spice
.include ../spice/column_sink.spice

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
* The global resets hold PD and MEM until 1 us, then the loop runs on its own with both columns read.
ven en_src 0 {vdd}
ren en_src en_loop 1k
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rrst rst_src rst 1k
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
vsel_b sel_b_src 0 0
rsel_b sel_b_src sel_b 1k
vsink_en sink_en_src 0 {vddl}
rsink_en sink_en_src sink_en 1k

* PIXEL AND COLUMNS
xdut pd vref vrstm col_pd col_mem en_loop rst rst sel sel_b wake vbn_comp vbn_starve vbp_starve vbp_pump vddh 0 pixel
xsink_pd col_pd sink_en vbn_sink 0 column_sink
xsink_mem col_mem sink_en vbn_hold 0 column_sink
ccol_pd col_pd 0 1p
ccol_mem col_mem 0 1p

.tran 1n 7u

.control
set num_threads=1
run
let half = v(vddh)[0]/2

* COL_MEM just before the second, third and fourth self-resets
meas tran second_s when v(pd)=v(vref) fall=2
meas tran third_s when v(pd)=v(vref) fall=3
meas tran fourth_s when v(pd)=v(vref) fall=4
meas tran level2_v find v(col_mem) at=second_s
meas tran level3_v find v(col_mem) at=third_s
meas tran level4_v find v(col_mem) at=fourth_s
let step_a = (level3_v - level2_v)*1e3
let step_b = (level4_v - level3_v)*1e3
let min_step_mv = step_a
if step_b < step_a
  let min_step_mv = step_b
end
echo "min_step_mv = $&min_step_mv"
.endc
.end
