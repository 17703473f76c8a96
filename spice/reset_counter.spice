.subckt reset_counter PD MEM PULSE PUMP RST_PIX RST_MEM WAKE_H VBP_PUMP VBN_STARVE VRSTM VDDH VSS

* RESET DRIVER
* RESET_G = NOT(WAKE_H AND (PULSE OR RST_PIX)). The self-reset and the global reset share
* this one driver, so both releases give PD the same kick.
XM1 RESET_G WAKE_H VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XM2 RESET_P PULSE VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XM3 RESET_G RST_PIX RESET_P VDDH sg13_hv_pmos w=2u l=0.45u
XM4 RESET_G PULSE RESET_N VSS sg13_hv_nmos w=1u l=0.45u
XM5 RESET_G RST_PIX RESET_N VSS sg13_hv_nmos w=1u l=0.45u
XM6 RESET_N WAKE_H VSS VSS sg13_hv_nmos w=1u l=0.45u

* RESET SWITCH
XM7 PD RESET_G VDDH VDDH sg13_hv_pmos w=10u l=0.45u ng=2 ; about 0.6 kohm, settles 1 pF to 1 mV in 5 ns

* PUMP GATES
* HOLD_G and PUMP_G never let both switches conduct: the hold switch opens before the
* memory switch closes and closes only after it has opened. With the same order at both
* edges the memory switch's channel charge goes back where it came from.
XM8 PUMP_N PUMP VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM9 PUMP_N PUMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM10 HOLD_G PUMP_N VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM11 HOLD_G PUMP_G VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM16 HOLD_G PUMP_N HOLD_S VSS sg13_hv_nmos w=1u l=0.45u
XM17 HOLD_S PUMP_G VSS VSS sg13_hv_nmos w=1u l=0.45u
* PUMP_G = NAND(PUMP, HOLD_G, WAKE_H): the memory switch is off in sleep.
XM22 PUMP_G PUMP VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM23 PUMP_G HOLD_G VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM24 PUMP_G WAKE_H VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u
XM25 PUMP_G PUMP PUMP_S1 VSS sg13_hv_nmos w=1.5u l=0.45u
XM26 PUMP_S1 HOLD_G PUMP_S2 VSS sg13_hv_nmos w=1.5u l=0.45u
XM27 PUMP_S2 WAKE_H VSS VSS sg13_hv_nmos w=1.5u l=0.45u

* STEERED PUMP
* XM12 always runs. Outside the window its current goes to HOLD, which XM19 and XM20 keep
* at the level of MEM, so PUMP_S does not move when the current is steered into MEM and
* every step is one mirror current over one window whatever MEM's level. XM19 and XM20
* share FOLLOW, so their body effect cancels and HOLD follows MEM with unit slope.
XM12 PUMP_S VBP_PUMP VDDH VDDH sg13_hv_pmos w=1u l=8u   ; 1 bias unit, 0.1 uA
XM13 MEM PUMP_G PUMP_S VDDH sg13_hv_pmos w=0.3u l=0.4u   ; smallest, for the least channel charge
XM18 HOLD HOLD_G PUMP_S VDDH sg13_hv_pmos w=0.3u l=0.4u
XM19 HOLD HOLD FOLLOW VSS sg13_hv_nmos w=2u l=2u
XM20 VDDH MEM FOLLOW VSS sg13_hv_nmos w=0.4u l=2u       ; same current density as XM19
XM21 FOLLOW VBN_STARVE VSS VSS sg13_hv_nmos w=1.8u l=8u ; pump current plus about 20 nA

* MEMORY
* PMOS capacitor with its well at ground, in accumulation from VRSTM upwards.
XM14 VSS MEM VSS VSS sg13_hv_pmos w=5u l=5.1u           ; about 110 fF, sets the step
XM15 MEM RST_MEM VRSTM VSS sg13_hv_nmos w=1u l=0.45u
.ends reset_counter
