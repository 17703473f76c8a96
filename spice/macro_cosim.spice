* The whole macro with the sequencer as co-simulated logic (cycle, wake). Decks include
* sequencer_cosim.spice beside it; every analog block stays transistors.
.subckt macro_cosim VDDH VDDL VSS CLK WAKE VREF VRSTM PD COL_PD COL_MEM SAMPLE READY
Xsequencer CLK RESET_N EN_LOOP_L RST_PIX_L RST_MEM_L SEL_L SINK_EN_L SAMPLE_IN READY_IN VDDL_SW VSS sequencer_cosim
.include macro_shared.inc
.ends macro_cosim
