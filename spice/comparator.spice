.subckt comparator PD VREF WAKE_H VBN_COMP PULSE TRIP_B VDDH VSS

* INPUT PAIR AND MIRROR
XM1 MIRROR PD TAIL VSS sg13_hv_nmos w=4u l=2u      ; area for offset, small enough to keep PD load near 10 fF
XM2 OUT1 VREF TAIL VSS sg13_hv_nmos w=4u l=2u
XM3 MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=2u l=1u ; 2 um2 for matching, mirror pole near 30 MHz
XM4 OUT1 MIRROR VDDH VDDH sg13_hv_pmos w=2u l=1u
* OUT1 rests at VDDH and must slew about 0.7 V to the second stage on a 0.8 V/us ramp, so the
* delay goes as the square root of C(OUT1)/gm. At slow_cold the dead time fits 30 + 116.5/sqrt(k) ns
* for k units, and 3.5 units hold the nominal die near 92 ns and the dies' mean + 3 sigma under
* 135 ns. The tail has the reference's 4 um length, so their ratio and matching hold.
XM5 TAIL VBN_COMP VSS VSS sg13_hv_nmos w=7u l=4u ; 3.5 bias units, 0.875 uA

* SECOND STAGE
XM6 STAGE2 OUT1 STAGE2_S VDDH sg13_hv_pmos w=1u l=0.45u ; smallest gate on OUT1
XM7 STAGE2 VBN_COMP VSS VSS sg13_hv_nmos w=1u l=2u ; 1 bias unit, flows only while tripped
XM8 STAGE2 SLEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; holds the floating node low in sleep

* SLEEP CLAMP
* With the tail off, OUT1 floats and can settle low, which would open XM6 against XM8.
XM13 OUT1 WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u

* RESET
* The reset pulse opens XM6's supply and clears the second stage, which XM7 alone would
* pull down slowly. That slow edge drew crowbar current in every gate after it.
XM16 STAGE2_S PULSE VDDH VDDH sg13_hv_pmos w=1u l=0.4u
XM15 STAGE2 PULSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* OUTPUT INVERTER
XM9 TRIP_B STAGE2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ; low threshold, so STAGE2 trips it early
XM10 TRIP_B STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u

* SLEEP INVERTER
XM11 SLEEP WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM12 SLEEP WAKE_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends comparator
