* The sleep switch with the transistor sequencer and the five level shifters, loaded as in the macro.
* Included by support_sleep (2 ns clock edges, slow_cold) and droop (the host's 5 ns edges). The deck
* gives the supplies vddh and vddl and the sources wake_src and clk_src.

* HOST
* WAKE and the clock come through 1k.
rwake wake_src wake 1k
rclk clk_src clk 1k
cclk clk 0 20f ; estimated wire load of the CLK line
csample sample 0 10f
cready ready 0 10f

* SLEEP SWITCH, SEQUENCER AND SHIFTERS
* The clock reaches the flops straight from CLK, as in the macro. A kit buffer on VDDL_SW in front
* of the flops took the droop below out, but the whole macro with it stopped at typical with
* "timestep too small" (doc/design_failures.md), so it is not in the macro.
xdut wake sample_in ready_in sample ready wake_h reset_n vddl_sw vddl vddh 0 sleep_switch
xsequencer clk reset_n en_loop_l rst_pix_l rst_mem_l sel_l sink_en_l sample_in ready_in vddl_sw 0 sequencer
xshift_en en_loop_l wake_h en_loop en_loop_b vddl_sw vddh 0 level_shifter
xshift_rst rst_pix_l wake_h rst_pix rst_pix_b vddl_sw vddh 0 level_shifter
xshift_rstm rst_mem_l wake_h rst_mem rst_mem_b vddl_sw vddh 0 level_shifter
xshift_sel sel_l wake_h sel sel_b vddl_sw vddh 0 level_shifter
xshift_sink sink_en_l wake_h sink_en sink_en_b vddl_sw vddh 0 level_shifter

* SHIFTED LINE AND WAKE_H LOADS
* Pixel and sink gates with their wires, and the bias and pixel power-down gates on WAKE_H.
cen_loop en_loop 0 20f
crst_pix rst_pix 0 20f
crst_mem rst_mem 0 20f
csel sel 0 20f
csel_b sel_b 0 20f
csink_en sink_en 0 20f
cwake wake_h 0 100f
