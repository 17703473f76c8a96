.subckt sleep_switch WAKE SAMPLE_IN READY_IN SAMPLE READY WAKE_H RESET_N VDDL_SW VDDL VDDH VSS

* WAKE TO VDDH
* A ratioed inverter rather than a latch, so WAKE_H falls whenever WAKE is low,
* including when VDDL is absent. The pull-up is gated by WAKE behind a diode drop,
* which leaves 3 to 50 nA while awake and a strong pull-up once WAKE is low.
* The long devices that WAKE switches use the kit's non-quasi-static model (rfmode=1).
* With the quasi-static one, their channel charge lifted the nodes beside them to 10 V.
XM1 WAKE_X WAKE VSS VSS sg13_hv_nmos w=2u l=0.45u
XM2 WAKE_X WAKE PU2 VDDH sg13_hv_pmos w=0.5u l=100u rfmode=1 ; one device, so no node floats inside the pull-up
XM4 PU2 PU2 VDDH VDDH sg13_hv_pmos w=0.5u l=2u
XM5 WAKE_X WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=2u    ; lifts WAKE_X the last diode drop in sleep
XM6 WAKE_H WAKE_X VDDH VDDH sg13_hv_pmos w=4u l=0.4u
XM7 WAKE_H WAKE_X VSS VSS sg13_hv_nmos w=2u l=0.45u
XM8 WAKE_HB WAKE_H VDDH VDDH sg13_hv_pmos w=2u l=0.4u
XM9 WAKE_HB WAKE_H VSS VSS sg13_hv_nmos w=1u l=0.45u

* HEADER
* Gate swings to VDDH, so the header is far below threshold in sleep.
XM10 VDDL_SW WAKE_HB VDDL VDDL sg13_hv_pmos w=100u l=0.4u ng=20
* The sequencer draws its clock-edge charge within a few ns, faster than the header (about
* 150 ohm) can follow, so the decoupling holds the rail. The host's 5 ns clock edges cost up to
* 1.6 pC an edge at fast_hot, most of it crowbar current in the flops' clock inverters: with
* 14 pF the rail fell to 0.914 VDDL. 38 pF (eight 4.7 pF units) keeps it above 0.95 VDDL.
XC1 VDDL_SW VSS cap_cmim w=56u l=56u
XC2 VDDL_SW VSS cap_cmim w=56u l=56u
XC3 VDDL_SW VSS cap_cmim w=56u l=56u
XC4 VDDL_SW VSS cap_cmim w=56u l=56u
XC5 VDDL_SW VSS cap_cmim w=56u l=56u
XC6 VDDL_SW VSS cap_cmim w=56u l=56u
XC7 VDDL_SW VSS cap_cmim w=56u l=56u
XC8 VDDL_SW VSS cap_cmim w=56u l=56u

* SUPPLY-GOOD REFERENCE
* Ten equal segments give taps at 0.9 and 0.8 of VDDL, off in sleep. About 8 Mohm in all,
* so the divider draws 0.15 uA of VDDL while awake.
XR1 VDDL TAP9 VSS rhigh w=0.5u l=300u
XR2 TAP9 TAP8 VSS rhigh w=0.5u l=300u
XR3 TAP8 DIV3 VSS rhigh w=0.5u l=300u
XR4 DIV3 DIV4 VSS rhigh w=0.5u l=300u
XR5 DIV4 DIV5 VSS rhigh w=0.5u l=300u
XR6 DIV5 DIV6 VSS rhigh w=0.5u l=300u
XR7 DIV6 DIV7 VSS rhigh w=0.5u l=300u
XR8 DIV7 DIV8 VSS rhigh w=0.5u l=300u
XR9 DIV8 DIV9 VSS rhigh w=0.5u l=300u
XR10 DIV9 DIV10 VSS rhigh w=0.5u l=300u
XM11 DIV10 WAKE_H VSS VSS sg13_hv_nmos w=1u l=0.45u

* Hysteresis: the threshold drops to the 0.8 tap once the supply is good.
XM12 REF GOOD_B TAP9 VSS sg13_hv_nmos w=0.5u l=0.45u
XM13 REF GOOD TAP8 VSS sg13_hv_nmos w=0.5u l=0.45u

* SUPPLY-GOOD COMPARATOR
* Tail and second-stage load are long devices on WAKE, 20 to 100 nA each over corners.
XM14 MIRROR REF TAIL VSS sg13_hv_nmos w=2u l=1u
XM15 CMP VDDL_SW TAIL VSS sg13_hv_nmos w=2u l=1u
XM16 MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=1u l=2u
XM17 CMP MIRROR VDDH VDDH sg13_hv_pmos w=1u l=2u
XM18 TAIL WAKE VSS VSS sg13_hv_nmos w=0.5u l=120u rfmode=1
XM21 CMP WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u        ; holds the output in sleep
XM22 GOOD CMP VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u          ; CMP only falls to the tail level, so no inverter here
XM23 GOOD WAKE VSS VSS sg13_hv_nmos w=0.5u l=120u rfmode=1
XM26 GOOD WAKE_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; holds GOOD low in sleep
XM27 GOOD_B GOOD VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
XM28 GOOD_B GOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* RESET_N
* Taken from WAKE itself so that the sequencer is reset as soon as WAKE falls.
XM29 RST_B WAKE VDDL_SW VDDL_SW sg13_hv_pmos w=0.5u l=0.4u
XM30 RST_B GOOD VDDL_SW VDDL_SW sg13_hv_pmos w=0.5u l=0.4u
XM31 RST_B WAKE RST_S VSS sg13_hv_nmos w=1u l=0.45u
XM32 RST_S GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u
XM33 RESET_N RST_B VDDL_SW VDDL_SW sg13_hv_pmos w=2u l=0.4u
XM34 RESET_N RST_B VSS VSS sg13_hv_nmos w=1u l=0.45u

* OUTPUT GATES
XM35 SAMPLE_B SAMPLE_IN VDDL VDDL sg13_hv_pmos w=1u l=0.4u
XM36 SAMPLE_B WAKE VDDL VDDL sg13_hv_pmos w=1u l=0.4u
XM37 SAMPLE_B SAMPLE_IN SAMPLE_S VSS sg13_hv_nmos w=1u l=0.45u
XM38 SAMPLE_S WAKE VSS VSS sg13_hv_nmos w=1u l=0.45u
XM39 SAMPLE SAMPLE_B VDDL VDDL sg13_hv_pmos w=2u l=0.4u
XM40 SAMPLE SAMPLE_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM41 READY_B READY_IN VDDL VDDL sg13_hv_pmos w=1u l=0.4u
XM42 READY_B WAKE VDDL VDDL sg13_hv_pmos w=1u l=0.4u
XM43 READY_B READY_IN READY_S VSS sg13_hv_nmos w=1u l=0.45u
XM44 READY_S WAKE VSS VSS sg13_hv_nmos w=1u l=0.45u
XM45 READY READY_B VDDL VDDL sg13_hv_pmos w=2u l=0.4u
XM46 READY READY_B VSS VSS sg13_hv_nmos w=1u l=0.45u

Cw1 WAKE_H VSS 20f  ; estimated wire load
Cw2 WAKE_X VSS 2f   ; estimated wire load
Cw3 WAKE_HB VSS 10f ; estimated wire load
Cw4 RESET_N VSS 10f ; estimated wire load
Cw5 GOOD VSS 2f     ; estimated wire load
.ends sleep_switch
