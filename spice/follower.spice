.subckt follower IN COL SEL SEL_B VDDH VSS
XM1 VDDH IN SOURCE VSS sg13_hv_nmos w=2u l=0.5u  ; small gate load on PD and MEM
XM2 SOURCE SEL COL VSS sg13_hv_nmos w=2u l=0.45u
XM3 SOURCE SEL_B COL VDDH sg13_hv_pmos w=4u l=0.4u ; PMOS half passes the high PD levels at low VDDH
.ends follower
