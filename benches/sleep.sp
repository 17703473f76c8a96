sleep current of the whole macro at 800 nA, latch forced set
.param iph=800n
.include ../spice/pixel.spice
.include ../spice/channel.spice
.include ../spice/macro.spice
.include macro_common.inc
Xdut vddh vddl 0 clk wake vref vrstm pd col_pd col_mem sample ready macro
Vddh vddh 0 {vdd}
Vddl vddl 0 {vddl}
Vwake wake_src 0 0
* The run starts from uic with the pulse latch set. Sleep must clear it and hold
* the reset switch off. The pixel is simulated from its extracted netlist, which is flat: the
* latch of its pulse chain (xchain.q in the schematic) is the net xchain_q there. signoff
* renames schematic probes only below an instance at the top of the deck, not inside the macro.
.ic v(xdut.xchannel.xpixel.xchain_q)={vdd} v(xdut.xchannel.xpixel.xchain_qb)=0
.tran 10n 10u uic
.meas tran current_vddh avg i(Vddh) from=7u to=10u
.meas tran current_vddl avg i(Vddl) from=7u to=10u
.meas tran vddh_na param='-current_vddh*1e9'
.meas tran vddl_na param='-current_vddl*1e9'
.meas tran current_na param='vddh_na+vddl_na'
.meas tran latch_v find v(xdut.xchannel.xpixel.xchain_q) at=10u
.end
