comparator input-referred noise at the trip point
* The specification sets this row on the schematic, and the hand estimate reads the devices by
* name, which the extracted pixel renumbers. So the comparator and the blocks that load it are
* taken here from their schematics, wired as in the pixel (spice/pixel.spice; the followers,
* off with SEL low, are left out), biased by the bias block.
.include ../spice/comparator.spice
.include ../spice/pulse_chain.spice
.include ../spice/reset_counter.spice
.include ../spice/bias.spice
.include references.inc

Vddh vddh 0 dc {vdd}
Vwake wake_h 0 dc {vdd}
Xbias wake_h vddh vbn_comp vbn_starve vbp_starve vbp_pump vbn_sink vbn_hold vddh 0 bias
Xcomparator pd vref wake_h vbn_comp pulse trip_b vddh 0 comparator
Xchain trip_b 0 wake_h vbn_starve vbp_starve pulse pump vddh 0 pulse_chain
Xcounter pd mem pulse pump 0 vddh wake_h vbp_pump vbn_starve vrstm vddh 0 reset_counter
Cpd pd 0 1p

* The figure is an estimate. The first-stage output noise over 1 kHz to 1 GHz is referred to PD
* by the low-frequency gain, and the post script sets the hand estimate beside it.
vpd pd vref dc 0 ac 1


.option sparse
.control
set num_threads=1

* TRIP POINT
dc vpd -0.1 0.1 0.05m
let half = v(vddh)[0]/2
meas dc trip_offset_v when v(xcomparator.stage2)=half
alter vpd dc = trip_offset_v

* OPERATING POINT AT THE TRIP POINT
op
let gm_pair = @n.xcomparator.xm1.nsg13_hv_nmos[gm]
let gm_mirror = @n.xcomparator.xm3.nsg13_hv_pmos[gm]
* C at OUT1 leaves out the Miller part of XM6, as the hand estimate expects a plain load
let c_gate = @n.xcomparator.xm6.nsg13_hv_pmos[cgg]
let c_pair = @n.xcomparator.xm2.nsg13_hv_nmos[cdd] + @n.xcomparator.xm2.nsg13_hv_nmos[cgdol] + @n.xcomparator.xm2.nsg13_hv_nmos[cjd]
let c_mirror = @n.xcomparator.xm4.nsg13_hv_pmos[cdd] + @n.xcomparator.xm4.nsg13_hv_pmos[cgdol] + @n.xcomparator.xm4.nsg13_hv_pmos[cjd]
let c_out1 = c_gate + c_pair + c_mirror
let out1 = v(xcomparator.out1)
wrdata op.wrdata gm_pair gm_mirror c_out1 out1

* NOISE AND GAIN
noise v(xcomparator.out1) vpd dec 20 1k 1g
* ngspice gives the spectrum in V/sqrt(Hz), and the post script expects V^2/Hz.
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata noise.wrdata onoise_psd
setplot noise2
wrdata total.wrdata onoise_total
ac dec 20 1 1g
let gain = mag(v(xcomparator.out1))
wrdata gain.wrdata gain
.endc
.end
