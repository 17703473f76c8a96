bias start-up from a power-down release and from a supply ramp, loaded by the pixel and two column sinks
.include ../spice/bias.spice
.include ../spice/pixel.spice
.include ../spice/column_sink.spice

* The start-up figure is the bias block's own supply current, taken through a 0 V source in its
* VDDH lead. The pixel runs with its loop, resets and followers off and PD above VREF, as in SETTLE,
* and the sinks are off.

* The run starts with uic from every node at zero, so that no figure rests on an operating point:
* started from one, the power-down case converged only through ngspice's transient fallback, which
* leaves the sleeping state undefined (review finding M3).

* POWER-DOWN RELEASE
* VDDH ramps up over 1 us with WAKE_H held low, the block sleeps for 4 us, and WAKE_H rises at 5 us.
vdda vdda 0 pwl(0 0 1u {vdd})
vwakea wakea_src 0 pwl(0 0 5u 0 5.01u {vdd})
rwakea wakea_src wakea 1k
vsupa vdda supa 0
xbiasa wakea vdda compa starvena starvepa pumpa sinka holda supa 0 bias
vpixa vdda pixa 0
xpixa pda vrefa vrstma colpda colmema 0 0 0 0 pixa wakea compa starvena starvepa pumpa pixa 0 pixel
xsinka1 colpda 0 sinka 0 column_sink
xsinka2 colmema 0 holda 0 column_sink
vpda pda_src 0 {vdd}
rpda pda_src pda 1k
vrefa vrefa_src 0 {vdd-0.9}
rrefa vrefa_src vrefa 1k
vrstma vrstma_src 0 1.6
rrstma vrstma_src vrstma 1k
cpda pda 0 1p
ccolpda colpda 0 1p
ccolmema colmema 0 1p

* SUPPLY RAMP
* PD, VREF and VRSTM ramp with VDDH, and WAKE_H is the supply itself.
vddb vddb 0 pwl(0 0 1u {vdd})
vsupb vddb supb 0
xbiasb vddb vddb compb starvenb starvepb pumpb sinkb holdb supb 0 bias
xpixb pdb vrefb vrstmb colpdb colmemb 0 0 0 0 vddb vddb compb starvenb starvepb pumpb vddb 0 pixel
xsinkb1 colpdb 0 sinkb 0 column_sink
xsinkb2 colmemb 0 holdb 0 column_sink
vpdb pdb_src 0 pwl(0 0 1u {vdd})
rpdb pdb_src pdb 1k
vrefb vrefb_src 0 pwl(0 0 1u {vdd-0.9})
rrefb vrefb_src vrefb 1k
vrstmb vrstmb_src 0 pwl(0 0 1u 1.6)
rrstmb vrstmb_src vrstmb 1k
cpdb pdb 0 1p
ccolpdb colpdb 0 1p
ccolmemb colmemb 0 1p

.tran 2n 16u uic

.control
set num_threads=1
run
let ia = i(vsupa)
let ib = i(vsupb)
meas tran ia_final find ia at=16u
meas tran ib_final find ib at=16u
let deva = abs(ia/ia_final - 1)
let devb = abs(ib/ib_final - 1)
meas tran ta when deva=0.05 cross=last
meas tran tb when devb=0.05 cross=last
let release_us = (ta - 5u)*1e6
let ramp_us = tb*1e6
let settle_us = max(release_us, ramp_us)
echo "release_us = $&release_us"
echo "ramp_us = $&ramp_us"
echo "settle_us = $&settle_us"

* PIXEL DRAW
* The comparator's tail copies VBN_COMP, so the pixel's own current is checked the same way.
let ipa = i(vpixa)
meas tran ipa_final find ipa at=16u
let devp = abs(ipa/ipa_final - 1)
meas tran tp when devp=0.05 cross=last
let pixel_release_us = (tp - 5u)*1e6
echo "pixel_release_us = $&pixel_release_us"

* FINAL CURRENTS AND LINES
meas tran vcomp find v(compa) at=16u
meas tran vsink find v(sinka) at=16u
meas tran vkick find v(xbiasa.kick) at=16u
let i_bias_na = ia_final*1e9
let i_pixel_na = ipa_final*1e9
let vbn_comp_v = vcomp
let vbn_sink_v = vsink
let kick_margin_v = v(vdda)[length(v(vdda))-1] - vkick
echo "i_bias_na = $&i_bias_na"
echo "i_pixel_na = $&i_pixel_na"
echo "vbn_comp_v = $&vbn_comp_v"
echo "vbn_sink_v = $&vbn_sink_v"
echo "kick_margin_v = $&kick_margin_v"
.endc
.end
