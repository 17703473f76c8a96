.subckt bias WAKE_H SINK_EN_B VBN_COMP VBN_STARVE VBP_STARVE VBP_PUMP VBN_SINK VBN_HOLD VDDH VSS

* CORE
* Beta multiplier in weak inversion, so the current follows kT/q over R.
* XM1 is the comparator tail's current reference as well as half of the core pair, so its threshold
* moved the dead time twice: 9.9 ns a sigma at slow_cold, the largest of any device, at 1u/2u. Both
* core devices are 4u long, four times the area at the same W/L, so VBN_COMP and the unit stay.
XM1 VBN_COMP VBN_COMP VSS VSS sg13_hv_nmos w=2u l=4u        ; unit device, so its gate is VBN_COMP
XM2 PGATE VBN_COMP DEGEN VSS sg13_hv_nmos w=8u l=4u ng=4    ; K = 4 in unit fingers
XR1 DEGEN VSS VSS rppd w=0.5u l=525u b=0                 ; sets 0.25 uA
XM3 VBN_COMP PGATE VDDH VDDH sg13_hv_pmos w=5u l=2u ng=5    ; 5 fingers at 0.05 uA each
XM4 PGATE PGATE VDDH VDDH sg13_hv_pmos w=5u l=2u ng=5

* START-UP
* KICK is held low in power-down. On release MS1 injects into VBN_COMP until the
* running core charges KICK through MS3, after which the path carries no current.
XMS1 INJECT KICK VDDH VDDH sg13_hv_pmos w=0.5u l=4u         ; long L limits the kick
XMS2 VBN_COMP WAKE_B INJECT VDDH sg13_hv_pmos w=0.5u l=0.4u  ; blocks the kick while the core is held off
XMS3 KICK PGATE VDDH VDDH sg13_hv_pmos w=2u l=2u ng=2       ; 0.1 uA, only until KICK reaches VDDH
XMS4 KICK WAKE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCK KICK VSS cap_cmim w=4u l=4u                             ; holds KICK low against the supply ramp
* The starving lines carry about 0.3 pF of long mirror gates. Until KICK rises MS5 and MS6
* pull them towards each other, so the first pulse after a wake-up has its full width.
XMS5 STARVE_KICK KICK VBP_STARVE VDDH sg13_hv_pmos w=0.5u l=2u
XMS6 VBN_STARVE WAKE_B STARVE_KICK VDDH sg13_hv_pmos w=0.5u l=0.4u

* SINK LINE
* The column sinks share the core voltage through an RC, which keeps their switching
* kicks off the comparator line without another branch.
XR2 VBN_COMP VBN_SINK VSS rppd w=0.5u l=96u b=0              ; 50 k
* The memory column's sink holds its gate through READ: XMH opens as SINK_EN_B falls, so COL_MEM
* settles within its follower's own time constant. The PD column's sink stays on VBN_SINK.
* The sinks' turn-on lifts VBN_SINK, and the core takes about 0.4 us to absorb the lift, so XMH is
* sized for its turn-off charge to cancel most of it.
XMH VBN_SINK SINK_EN_B VBN_HOLD VSS sg13_hv_nmos w=0.75u l=0.45u
XCH VBN_HOLD VSS cap_cmim w=12u l=12u                          ; about 0.2 pF with the sink's gate about 0.3 pF

* STARVE AND PUMP REFERENCES
* The starving NMOS mirror the core diode XM1 through an RC, as the sinks do, and the pump
* shares the PMOS diode XM8, so only one reference branch is left. Every starving and pump
* mirror is 8 um long, so the ratio of pump to starving current holds across the corners.
XR4 VBN_COMP VBN_STARVE VSS rppd w=0.5u l=96u b=0            ; 50 k
XM7 VBP_STARVE VBN_STARVE VSS VSS sg13_hv_nmos w=1.5u l=8u  ; about 0.1 uA at the core voltage
XM8 VBP_STARVE VBP_STARVE VDDH VDDH sg13_hv_pmos w=1u l=8u  ; unit device
XR3 VBP_STARVE VBP_PUMP VSS rppd w=0.5u l=96u b=0            ; 50 k

* POWER-DOWN
XM11 WAKE_B WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
XM12 WAKE_B WAKE_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM13 PGATE WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
XM14 VBN_COMP WAKE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM15 VBN_SINK WAKE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM16 VBN_STARVE WAKE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM17 VBP_STARVE WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u

Cw1 PGATE VSS 5f     ; estimated wire load
Cw2 VBN_COMP VSS 5f  ; estimated wire load
Cw3 VBN_HOLD VSS 5f  ; estimated wire load
.ends bias
