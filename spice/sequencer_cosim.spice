* The sequencer as logic: its synthesised gate-level netlist with the kit's Verilog cell models, run
* in Icarus inside ngspice (d_cosim), for the whole-macro runs. Same ports as the sequencer cell, whose
* transistors the power, droop and support_sleep runs simulate. Not a signoff cell: the run code links
* build/sequencer_cosim.vvp into the run folder under this lower-case name, since ngspice lowers the
* case of sim_args.
.subckt sequencer_cosim CLK RESET_N EN_LOOP RST_PIX RST_MEM SEL SINK_EN SAMPLE READY VDD VSS

* PIN LOADS, from the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C): 18 sg13g2_dfrbpq_1 flops,
* of which the counter's 6 take CLK directly and the rest sit behind one sg13g2_lgcp_1 clock gate
Cclk CLK VSS 21.6f       ; 6 x 2.770 fF flop CLK pin, 4.939 fF clock gate CLK pin
Creset RESET_N VSS 91.6f ; 18 x 5.087 fF, RESET_B pin

* INTO THE LOGIC
* One threshold at VDDL/2: with in_low below in_high the bridge puts out X between them, and a
* Verilog flop clocks on 0 to X and again on X to 1.
* The bridge hands an edge over 100 ps after the time point at which it sees the crossing, so the
* analog step that carries the edge into Icarus is short and ngspice does not reject it after Icarus
* has taken the edge. Icarus cannot go back: with the default 1 ns, such a rejected step at a CLK
* edge gave a time reversal error.
Ain [CLK RESET_N] [clk_d reset_n_d] sequencer_cosim_in
.model sequencer_cosim_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p)

Alogic [clk_d reset_n_d] [en_loop_d rst_pix_d rst_mem_d sel_d sink_en_d sample_d ready_d] sequencer_cosim_logic
.model sequencer_cosim_logic d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"]

* OUT OF THE LOGIC
* The bridge's levels are ideal, so each output reaches the macro through a kit buffer on the
* logic's own switched supply, an X1 stage like the flops' outputs.
Aout [en_loop_d rst_pix_d rst_mem_d sel_d sink_en_d sample_d ready_d]
+ [en_loop_i rst_pix_i rst_mem_i sel_i sink_en_i sample_i ready_i] sequencer_cosim_out
.model sequencer_cosim_out dac_bridge(out_low=0 out_high={vddl})
Xen_loop EN_LOOP en_loop_i VDD VSS sg13g2_buf_1
Xrst_pix RST_PIX rst_pix_i VDD VSS sg13g2_buf_1
Xrst_mem RST_MEM rst_mem_i VDD VSS sg13g2_buf_1
Xsel SEL sel_i VDD VSS sg13g2_buf_1
Xsink_en SINK_EN sink_en_i VDD VSS sg13g2_buf_1
Xsample SAMPLE sample_i VDD VSS sg13g2_buf_1
Xready READY ready_i VDD VSS sg13g2_buf_1
.ends sequencer_cosim
