* Whole-macro bench surroundings. Decks include the pixel, channel and macro levels first, and
* instantiate the macro's view (macro or macro_cosim) as Xdut between the nodes below.

* Most time points of a whole-macro run resolve the sequencer's clock edges. A truncation
* tolerance of 20 in place of 7 takes a third of them away and moved PD's crossings of VREF
* by under 0.5 ns in 12 us (0.02 %) against a run with the default. ngspice sets the tolerance to 1
* in a deck with XSPICE devices (the co-simulated sequencer's bridges) unless xtrtol says otherwise: in
* the co-simulated wake-up run at typical, xtrtol=20 took 55 % of the CPU time away (85 to 38 s) and moved
* the wake-up time by 0.1 ns and the reset release by 0.3 ns.
.options trtol=20 xtrtol=20
.include pixel_board.inc

* HOST
Vclk clk_src 0 pulse(0 {vddl} 0.1u 5n 5n 245n 500n)
Rclk clk_src clk 1k
Rwake wake_src wake 1k
Csample sample 0 10f
Cready ready 0 10f

