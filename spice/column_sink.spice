.subckt column_sink COL SINK_EN_L VBN_SINK VSS

* MIRROR AND CASCODE SWITCH
* The switch sits in the drain with the sequencer's line on its gate, so while on it holds the mirror's
* drain at VDDL_SW less its own VGS, about 0.3 to 0.6 V over the corners. A column's swing at turn-on
* and through READ then stays off the mirror's overlap and off VBN_SINK.
XM1 DRAIN VBN_SINK VSS VSS sg13_hv_nmos w=16u l=1u ng=16     ; 32 units by W/L, at least 5 uA at slow_cold
XM2 COL SINK_EN_L DRAIN VSS sg13_hv_nmos w=8u l=0.45u        ; wide for a low VGS, about 0.28 V left at slow_cold
.ends column_sink
