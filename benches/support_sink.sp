column sink current over the column range, and column settling in the second of two reads
.include ../spice/bias.spice
.include ../spice/pixel.spice
.include ../spice/column_sink.spice

* SUPPLY
* The run starts from uic with every source ramping from zero. The operating point, with the bias
* off and the columns floating between off devices, does not converge.
vdd vddh 0 pwl(0 0 0.5u {vdd})

* CURRENT
vwake wake 0 pwl(0 0 0.5u {vdd})
xbias wake vddh comp starven starvep pump sink hold vddh 0 bias
ven en 0 pwl(0 0 20u 0 20.1u {vddl})
vcol col 0 pwl(0 1 20u 1 25u 1 26u 0.3 30u 0.3 31u 2 35u 2 36u 2.5 40u 2.5)
xsink col en sink 0 column_sink

* SETTLING
* The pixel with its loop off, both followers and both sinks on one bias, run through two
* exposures and reads as the sequencer does. The photocurrent stops during each read so that
* COL_PD shows only its settling. MEM is reset to 2.0 V before the second exposure, so both
* columns make their largest usual steps when the second read starts. VRSTM is back at 1.6 V
* long before that read, since a board reference holds still through a read, and its 0.4 V step
* reaches the bias core through the pixel.
vwake2 wake2_src 0 pwl(0 0 1u 0 1.01u {vdd})
rwake2 wake2_src wake2 1k
xbias2 wake2 sink_en_b comp2 starven2 starvep2 pump2 sink2 hold2 vddh 0 bias
xpixel pd vref vrstm col_pd col_mem 0 rst rst sel sel_b wake2 comp2 starven2 starvep2 pump2 vddh 0 pixel
xsink_pd col_pd sink_en sink2 0 column_sink
xsink_mem col_mem sink_en hold2 0 column_sink
ccol_pd col_pd 0 1p
ccol_mem col_mem 0 1p
cpd pd 0 1p
ipd pd 0 pwl(0 0 2.5u 0 2.51u 40n 22.5u 40n 22.51u 0 27.5u 0 27.51u 40n 47.5u 40n 47.51u 0)
vref vref_src 0 pwl(0 0 0.5u {vdd-0.9})
rref vref_src vref 1k
vrstm vrstm_src 0 pwl(0 0 0.5u 1.6 26u 1.6 26.1u 2.0 28u 2.0 28.1u 1.6)
rrstm vrstm_src vrstm 1k

* LINES
* Reset at 2 and 27 us, reads at 23 and 48 us with their own reset 1 us into each read. The sinks'
* line is the sequencer's, at VDDL.
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 24u 0 24.005u {vdd} 24.5u {vdd} 24.505u 0
+ 27u 0 27.005u {vdd} 27.5u {vdd} 27.505u 0 49u 0 49.005u {vdd} 49.5u {vdd} 49.505u 0)
rrst rst_src rst 1k
vsel sel_src 0 pwl(0 0 23u 0 23.005u {vdd} 25.5u {vdd} 25.505u 0 48u 0 48.005u {vdd} 50.5u {vdd} 50.505u 0)
rsel sel_src sel 1k
vsink_en sink_en_src 0 pwl(0 0 23u 0 23.005u {vddl} 25.5u {vddl} 25.505u 0 48u 0 48.005u {vddl} 50.5u {vddl} 50.505u 0)
rsink_en sink_en_src sink_en 1k
rsink_en_b sel_b_src sink_en_b 1k
vsel_b sel_b_src 0 pwl(0 0 0.5u {vdd} 23u {vdd} 23.005u 0 25.5u 0 25.505u {vdd} 48u {vdd} 48.005u 0 50.5u 0 50.505u {vdd})
rsel_b sel_b_src sel_b 1k

.tran 10n 51u uic

.control
set num_threads=1
run

* CURRENT
meas tran ioff find i(vcol) at=19u
meas tran i1 find i(vcol) at=25u
meas tran i03 find i(vcol) at=30u
meas tran i2 find i(vcol) at=35u
meas tran i25 find i(vcol) at=40u
let i_sink_ua = -i1*1e6
let i_sink_03_ua = -i03*1e6
let i_sink_2_ua = -i2*1e6
let i_sink_25_ua = -i25*1e6
let i_off_na = -ioff*1e9
let low_ratio = i03/i1
echo "i_sink_ua = $&i_sink_ua"
echo "i_sink_03_ua = $&i_sink_03_ua"
echo "i_sink_2_ua = $&i_sink_2_ua"
echo "i_sink_25_ua = $&i_sink_25_ua"
echo "low_ratio = $&low_ratio"
echo "i_off_na = $&i_off_na"

* SETTLING
* Signal sample 0.5 us into the second read, against the level just before its reset.
meas tran mem_sample find v(col_mem) at=48.5u
meas tran mem_late find v(col_mem) at=48.95u
meas tran pd_sample find v(col_pd) at=48.5u
meas tran pd_late find v(col_pd) at=48.95u
meas tran mem_first find v(col_mem) at=25.4u
meas tran pd_first find v(col_pd) at=25.4u
meas tran sink_before find v(sink2) at=47.9u
meas tran sink_high max v(sink2) from=48u to=48.5u
meas tran sink_low min v(sink2) from=48u to=48.5u
let col_mem_settle_mv = abs(mem_sample - mem_late)*1e3
let col_pd_settle_mv = abs(pd_sample - pd_late)*1e3
let sink_kick_mv = max(sink_high - sink_before, sink_before - sink_low)*1e3
echo "col_mem_settle_mv = $&col_mem_settle_mv"
echo "col_pd_settle_mv = $&col_pd_settle_mv"
echo "sink_kick_mv = $&sink_kick_mv"
let col_mem_step_v = mem_late - mem_first
let col_pd_step_v = pd_late - pd_first
echo "col_mem_step_v = $&col_mem_step_v"
echo "col_pd_step_v = $&col_pd_step_v"
.endc
.end
