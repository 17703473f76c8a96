.subckt column_sink COL SINK_EN VBN_SINK VSS

* MIRROR AND SWITCH
* The switch is in the source, so the mirror's drain stays on the column while the sink is off.
* With the switch in the drain, the drain rose from 0 V to the column level at every turn-on
* and its overlap kicked VBN_SINK by 40 mV, which the bias core took microseconds to absorb.
XM1 COL VBN_SINK TAIL VSS sg13_hv_nmos w=16u l=1u ng=16     ; 32 units by W/L, at least 5 uA at slow_cold
XM2 TAIL SINK_EN VSS VSS sg13_hv_nmos w=4u l=0.45u           ; about 20 mV at 8 uA

* KICK BALANCE
* While off, TAIL floats up until the mirror stops, and its fall at turn-on pulls VBN_SINK down.
* This overlap capacitor puts back about the same charge from the rising SINK_EN.
XM3 SINK_EN VBN_SINK SINK_EN VSS sg13_hv_nmos w=1.5u l=0.45u
.ends column_sink
