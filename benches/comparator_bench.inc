* Comparator bench surroundings: the pixel with its loop, PD reset and columns off, biased by
* the bias block, so the comparator drives its own pulse chain. The deck drives PD.
.include ../spice/pixel.spice
.include references.inc

* SUPPLY AND CONTROL
* MEM is held at VRSTM by its reset switch, so no node of the pixel floats. The supplies
* ramp from zero, for the benches that start a transient with uic.
Vddh vddh 0 dc {vdd} pwl(0 0 1u {vdd})
Vwake wake_h 0 dc {vdd} pwl(0 0 1u {vdd})
Vsel_b sel_b 0 dc {vdd} pwl(0 0 1u {vdd})

Xbias wake_h vddh vbn_comp vbn_starve vbp_starve vbp_pump vbn_sink vbn_hold vddh 0 bias
Xpixel pd vref vrstm col_pd col_mem 0 0 vddh 0 sel_b wake_h vbn_comp vbn_starve vbp_starve vbp_pump vddh 0 pixel
Xsink_pd col_pd 0 vbn_sink 0 column_sink
Xsink_mem col_mem 0 vbn_hold 0 column_sink
Cpd pd 0 1p
