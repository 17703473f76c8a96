comparator first-stage levels against the second-stage threshold
.include comparator_bench.inc

vpd pd vref 0

.control
set num_threads=1

* PD - VREF SWEEP
dc vpd -0.1 0.1 0.05m
let half = v(vddh)[0]/2
meas dc tripped_level_v find v(xpixel.xcomparator.out1) at=-0.05
meas dc untripped_level_v find v(xpixel.xcomparator.out1) at=0.05
meas dc threshold_v find v(xpixel.xcomparator.out1) when v(xpixel.xcomparator.stage2)=half
meas dc threshold_offset_v when v(xpixel.xcomparator.stage2)=half
let margin_v = threshold_v - tripped_level_v
echo "margin_v = $&margin_v"
.endc
.end
