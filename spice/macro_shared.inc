* The body of the macro that its two views share: macro (the sequencer as transistors) and
* macro_cosim (the sequencer as co-simulated logic). Each view's subcircuit includes it after its
* sequencer instance, which drives RESET_N's load and the *_L lines.
Xsleep WAKE SAMPLE_IN READY_IN SAMPLE READY WAKE_H RESET_N VDDL_SW VDDL VDDH VSS sleep_switch
Xchannel PD VREF VRSTM COL_PD COL_MEM EN_LOOP_L RST_PIX_L RST_MEM_L SEL_L SINK_EN_L WAKE_H VDDL_SW VDDH VSS channel
Cw1 WAKE_H VSS 5f    ; estimated wire load
Cw2 RESET_N VSS 5f   ; estimated wire load
Cw3 SAMPLE_IN VSS 2f ; estimated wire load
Cw4 READY_IN VSS 2f  ; estimated wire load
