* Board around the pixel: references, the photodiode and the column loads
.include references.inc

* PHOTODIODE
* An ideal 1 pF with the photocurrent and 10 pA of dark current. The clamp is the n+ drain
* junction of an off hv NMOS: the dantenna model stalled the simulator at random resets.
Cpd pd 0 1p
Ipd pd 0 {iph + 10p}
Xclamp pd 0 0 0 sg13_hv_nmos w=2u l=0.45u

.include columns.inc
