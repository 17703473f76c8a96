wake-up of the whole macro at 800 nA
.param iph=800n
.include ../spice/pixel.spice
.include ../spice/channel.spice
.include ../spice/macro.spice
.include macro_common.inc
* Supplies ramp up from zero and the run starts with uic, since the operating point
* of a macro whose sequencer supply is switched off has no unique solution.
Vddh vddh 0 pwl(0 0 0.5u {vdd})
Vddl vddl 0 pwl(0 0 0.5u {vddl})
Vwake wake_src 0 pwl(0 0 1.5u 0 1.505u {vddl})
.tran 10n 12u uic
.meas tran wake_s when v(wake)={vddl/2} rise=1
.meas tran reset_s when v(xdut.xchannel.rst_pix)={vdd/2} fall=1
.meas tran pulse_s when v(xdut.xchannel.xpixel.pulse)={vdd/2} rise=1
.meas tran time_us param='(pulse_s-wake_s)*1e6'
.meas tran release_us param='(reset_s-wake_s)*1e6'
.end
