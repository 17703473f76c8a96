comparator trip point against vref
.include comparator_bench.inc

* The run starts from a supply ramp with uic, because the operating point of the bias and the
* pulse chain's latches is not unique. PD then falls through VREF at 1 mV/us, slowly enough
* that the comparator delay moves the trip by about 0.1 mV. The span of 100 mV each side holds
* a 12 sigma draw at the 8 mV limit.
vpd pd vref pwl(0 0.1 10u 0.1 210u -0.1)

.control
set num_threads=1
tran 100n 210u uic
let half = v(vddh)[0]/2
let overdrive = v(pd) - v(vref)
meas tran trip_s when v(xpixel.trip_b)=half fall=1 td=10u
meas tran trip_v find overdrive when v(xpixel.trip_b)=half fall=1 td=10u
meas tran pair_v find overdrive when v(xpixel.xcomparator.out1)=v(xpixel.xcomparator.mirror) fall=1 td=10u
let offset_mv = trip_v*1e3
let pair_offset_mv = pair_v*1e3
echo "offset_mv = $&offset_mv"
echo "pair_offset_mv = $&pair_offset_mv"
.endc
.end
