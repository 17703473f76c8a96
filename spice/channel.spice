.subckt channel PD VREF VRSTM COL_PD COL_MEM EN_LOOP_L RST_PIX_L RST_MEM_L SEL_L SINK_EN_L WAKE_H VDDL_SW VDDH VSS

* BIAS
Xbias WAKE_H SINK_EN_B VBN_COMP VBN_STARVE VBP_STARVE VBP_PUMP VBN_SINK VBN_HOLD VDDH VSS bias

* LEVEL SHIFTERS
Xshift_en EN_LOOP_L WAKE_H EN_LOOP EN_LOOP_B VDDL_SW VDDH VSS level_shifter
Xshift_rst RST_PIX_L WAKE_H RST_PIX RST_PIX_B VDDL_SW VDDH VSS level_shifter
Xshift_rstm RST_MEM_L WAKE_H RST_MEM RST_MEM_B VDDL_SW VDDH VSS level_shifter
Xshift_sel SEL_L WAKE_H SEL SEL_B VDDL_SW VDDH VSS level_shifter
Xshift_sink SINK_EN_L WAKE_H SINK_EN SINK_EN_B VDDL_SW VDDH VSS level_shifter

* PIXEL
Xpixel PD VREF VRSTM COL_PD COL_MEM EN_LOOP RST_PIX RST_MEM SEL SEL_B WAKE_H VBN_COMP VBN_STARVE VBP_STARVE VBP_PUMP VDDH VSS pixel

* COLUMN SINKS
* The sinks take the sequencer's line itself, whose VDDL_SW level biases their cascode switch.
Xsink_pd COL_PD SINK_EN_L VBN_SINK VSS column_sink
Xsink_mem COL_MEM SINK_EN_L VBN_HOLD VSS column_sink

Cw1 VBN_COMP VSS 10f   ; estimated wire load, bias lines
Cw2 VBN_STARVE VSS 10f ; estimated wire load
Cw3 VBP_STARVE VSS 10f ; estimated wire load
Cw4 VBP_PUMP VSS 10f   ; estimated wire load
Cw5 VBN_SINK VSS 10f   ; estimated wire load
Cw6 EN_LOOP VSS 5f     ; estimated wire load, shifted lines
Cw7 RST_PIX VSS 5f     ; estimated wire load
Cw8 RST_MEM VSS 5f     ; estimated wire load
Cw9 SEL VSS 5f         ; estimated wire load
Cw10 SEL_B VSS 5f      ; estimated wire load
Cw11 SINK_EN_B VSS 5f  ; estimated wire load
.ends channel
