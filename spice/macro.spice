* The whole macro with the sequencer as transistors (power, sleep).
.subckt macro VDDH VDDL VSS CLK WAKE VREF VRSTM PD COL_PD COL_MEM SAMPLE READY
Xsequencer CLK RESET_N EN_LOOP_L RST_PIX_L RST_MEM_L SEL_L SINK_EN_L SAMPLE_IN READY_IN VDDL_SW VSS sequencer
.include macro_shared.inc
.ends macro
