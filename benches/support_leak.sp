sleep current of the bias and of five level shifters
.include ../spice/bias.spice
.include ../spice/level_shifter.spice

vbias vddh_bias 0 {vdd}
xbias 0 vddh_bias comp starven starvep pump sink hold vddh_bias 0 bias

* VDDL_SW is off in sleep and every shifter input is low.
vshift vddh_shift 0 {vdd}
vsw vddl_sw 0 0
xshift1 0 0 out1 out1_b vddl_sw vddh_shift 0 level_shifter
xshift2 0 0 out2 out2_b vddl_sw vddh_shift 0 level_shifter
xshift3 0 0 out3 out3_b vddl_sw vddh_shift 0 level_shifter
xshift4 0 0 out4 out4_b vddl_sw vddh_shift 0 level_shifter
xshift5 0 0 out5 out5_b vddl_sw vddh_shift 0 level_shifter

.tran 10n 20u

.control
set num_threads=1
run
meas tran i_bias avg i(vbias) from=15u to=20u
meas tran i_shift avg i(vshift) from=15u to=20u
meas tran v_comp find v(comp) at=20u
meas tran v_pump find v(pump) at=20u
let bias_sleep_na = -i_bias*1e9
let shifters_sleep_na = -i_shift*1e9
let vbn_off_v = v_comp
let vbp_off_v = v_pump
echo "bias_sleep_na = $&bias_sleep_na"
echo "shifters_sleep_na = $&shifters_sleep_na"
echo "vbn_off_v = $&vbn_off_v"
echo "vbp_off_v = $&vbp_off_v"
.endc
.end
