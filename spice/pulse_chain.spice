.subckt pulse_chain TRIP_B EN_LOOP WAKE_H VBN_STARVE VBP_STARVE PULSE PUMP VDDH VSS

* SLEEP AND ENABLE COMPLEMENTS
XM1 SLEEP WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM2 SLEEP WAKE_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM3 EN_B EN_LOOP VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM4 EN_B EN_LOOP VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* ARMING
* One pulse a crossing: the set is armed again only once the comparator has let go,
* however long it takes to recover after the reset.
XM39 TRIP TRIP_B VDDH VDDH sg13_hv_pmos w=0.3u l=1u ; long L limits crowbar on a slow TRIP_B edge
XM40 TRIP TRIP_B VSS VSS sg13_hv_nmos w=0.3u l=1u
* The set and the re-arm both read the comparator through XM39/XM40, so a slow TRIP_B edge
* cannot let the set fire again while the arming latch turns over.
XM55 TRIP_BB TRIP VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM56 TRIP_BB TRIP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM41 REARM_P TRIP VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM42 REARM Q REARM_P VDDH sg13_hv_pmos w=0.5u l=0.45u
XM43 REARM TRIP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM44 REARM Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM45 ARM_B_P REARM VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM46 ARM_B ARM ARM_B_P VDDH sg13_hv_pmos w=0.5u l=0.45u
XM47 ARM_B REARM VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM48 ARM_B ARM VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM49 ARM_P Q VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM50 ARM ARM_B ARM_P VDDH sg13_hv_pmos w=0.5u l=0.45u
XM51 ARM Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM52 ARM ARM_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* SET, GATED BY EN_LOOP
* SET = NOR(TRIP_BB, EN_B, ARM_B)
XM5 SET_P1 TRIP_BB VDDH VDDH sg13_hv_pmos w=0.8u l=0.45u
XM6 SET_P2 EN_B SET_P1 VDDH sg13_hv_pmos w=0.8u l=0.45u
XM53 SET ARM_B SET_P2 VDDH sg13_hv_pmos w=0.8u l=0.45u
XM7 SET TRIP_BB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM8 SET EN_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM54 SET ARM_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* LATCH
* QB = NOR(SET, Q); Q = NOR(CLR, SLEEP, QB). The clear and sleep inputs win over the set.
* Q stays set for the whole pump window, which also keeps the set disarmed meanwhile.
XM9 QB_P SET VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM10 QB Q QB_P VDDH sg13_hv_pmos w=0.5u l=0.45u
XM11 QB SET VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM12 QB Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM13 Q_P1 CLR VDDH VDDH sg13_hv_pmos w=0.8u l=0.45u
XM14 Q_P2 SLEEP Q_P1 VDDH sg13_hv_pmos w=0.8u l=0.45u
XM15 Q QB Q_P2 VDDH sg13_hv_pmos w=0.8u l=0.45u
XM16 Q CLR VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; strong clear
XM17 Q SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM18 Q QB VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* PUMP WINDOW, TWO STARVED STAGES
* The window is D1 falling through XM22 and then D2 rising through XM24, so the memory step
* is the pump current times a delay set by the same bias. Only these edges are starved.
* The return edges are fast, which keeps the slow ramps, and their crowbar, to one a pulse.
XM20 D1 Q VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM21 D1 Q D1_N VSS sg13_hv_nmos w=0.3u l=0.45u
XM22 D1_N VBN_STARVE VSS VSS sg13_hv_nmos w=6u l=8u ng=4 ; 4 bias units, 0.4 uA
XM24 D2_P VBP_STARVE VDDH VDDH sg13_hv_pmos w=4u l=8u ng=4 ; 4 bias units, 0.4 uA
XM25 D2 D1 D2_P VDDH sg13_hv_pmos w=0.5u l=0.45u
* A weak pull-down lets D2 start to rise near mid-rail of D1, not at the NMOS threshold,
* so the window scales with VDDH alike at the slow and the fast corner.
XM26 D2 D1 VSS VSS sg13_hv_nmos w=0.3u l=2u

* PARK IN SLEEP
* The starving bias is off in sleep, so both delay nodes are held at their idle levels.
XM29 D1 WAKE_H VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
XM30 D2 SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* CLEAR BUFFER
XM31 D2_B D2 VDDH VDDH sg13_hv_pmos w=0.3u l=4u ; weak, to limit crowbar on the slow D2 ramp
XM32 D2_B D2 VSS VSS sg13_hv_nmos w=0.3u l=4u
XM33 CLR D2_B VDDH VDDH sg13_hv_pmos w=0.3u l=1u
XM34 CLR D2_B VSS VSS sg13_hv_nmos w=0.3u l=1u

* RESET TIMER
* The reset pulse is timed by a weak PMOS charging TIMER, not by the starving bias. Its
* drive follows the reset switch XM7 of reset_counter over the corners, so the pulse is just
* long enough to restore PD at each corner and adds little to the dead time.
XM63 TIMER_P PUMP_B VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u
XM68 TIMER VSS TIMER_P VDDH sg13_hv_pmos w=0.3u l=14u   ; weak charging device
XM64 TIMER PUMP_B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM67 VSS TIMER VSS VSS sg13_hv_pmos w=1u l=1u           ; timing capacitor, about 5 fF
XM65 DONE_B TIMER VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM66 DONE_B TIMER VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
* Once DONE_B falls XM69 lifts TIMER to VDDH, so XM65/XM66 do not sit at mid-rail.
XM69 TIMER DONE_B VDDH VDDH sg13_hv_pmos w=0.3u l=1u

* OUTPUT BUFFERS
* PULSE = Q AND NOT DONE, the reset; PUMP = Q, the pump window.
XM35 PULSE_B Q VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM57 PULSE_B DONE_B VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM36 PULSE_B Q PULSE_N VSS sg13_hv_nmos w=0.5u l=0.45u
XM58 PULSE_N DONE_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM37 PULSE PULSE_B VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XM38 PULSE PULSE_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM59 PUMP_B Q VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM60 PUMP_B Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM61 PUMP PUMP_B VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM62 PUMP PUMP_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends pulse_chain
