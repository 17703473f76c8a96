comparator input-referred noise at the trip point
.include comparator_bench.inc

* The figure is an estimate. The first-stage output noise over 1 kHz to 1 GHz is referred to PD
* by the low-frequency gain, and the post script sets the hand estimate beside it.
vpd pd vref dc 0 ac 1


.option sparse
.control
set num_threads=1

* TRIP POINT
dc vpd -0.1 0.1 0.05m
let half = v(vddh)[0]/2
meas dc trip_offset_v when v(xpixel.xcomparator.stage2)=half
alter vpd dc = trip_offset_v

* OPERATING POINT AT THE TRIP POINT
op
let gm_pair = @n.xpixel.xcomparator.xm1.nsg13_hv_nmos[gm]
let gm_mirror = @n.xpixel.xcomparator.xm3.nsg13_hv_pmos[gm]
* C at OUT1 leaves out the Miller part of XM6, as the hand estimate expects a plain load
let c_gate = @n.xpixel.xcomparator.xm6.nsg13_hv_pmos[cgg]
let c_pair = @n.xpixel.xcomparator.xm2.nsg13_hv_nmos[cdd] + @n.xpixel.xcomparator.xm2.nsg13_hv_nmos[cgdol] + @n.xpixel.xcomparator.xm2.nsg13_hv_nmos[cjd]
let c_mirror = @n.xpixel.xcomparator.xm4.nsg13_hv_pmos[cdd] + @n.xpixel.xcomparator.xm4.nsg13_hv_pmos[cgdol] + @n.xpixel.xcomparator.xm4.nsg13_hv_pmos[cjd]
let c_out1 = c_gate + c_pair + c_mirror + 2f ; Cw1
let out1 = v(xpixel.xcomparator.out1)
wrdata op.wrdata gm_pair gm_mirror c_out1 out1

* NOISE AND GAIN
noise v(xpixel.xcomparator.out1) vpd dec 20 1k 1g
* ngspice gives the spectrum in V/sqrt(Hz), and the post script expects V^2/Hz.
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata noise.wrdata onoise_psd
setplot noise2
wrdata total.wrdata onoise_total
ac dec 20 1 1g
let gain = mag(v(xpixel.xcomparator.out1))
wrdata gain.wrdata gain
.endc
.end
