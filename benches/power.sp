integrating power of the whole macro at 800 nA
.param iph=800n
.include ../spice/pixel.spice
.include ../spice/channel.spice
.include ../spice/macro.spice
.include macro_common.inc
Xdut vddh vddl 0 clk wake vref vrstm pd col_pd col_mem sample ready macro
* Supplies ramp up from zero and the run starts with uic, since the operating point
* of a macro whose sequencer supply is switched off has no unique solution.
Vddh vddh 0 pwl(0 0 0.5u {vdd})
Vddl vddl 0 pwl(0 0 0.5u {vddl})
Vwake wake_src 0 pwl(0 0 1.5u 0 1.505u {vddl})
.tran 10n 25u uic
.meas tran en_rise when v(xdut.xchannel.en_loop)={vdd/2} rise=1
.meas tran en_rise_us param='en_rise*1e6'
.meas tran current_vddh avg i(Vddh) from=8u to=24u
.meas tran current_vddl avg i(Vddl) from=8u to=24u
.meas tran vddh_uw param='-current_vddh*vdd*1e6'
.meas tran vddl_uw param='-current_vddl*vddl*1e6'
.meas tran integrating_uw param='vddh_uw+vddl_uw'
.end
