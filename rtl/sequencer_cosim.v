// The sequencer's gate-level netlist (build/sequencer_gl.v, from the synthesis run that writes
// build/sequencer.spice) behind one input and one output vector, as ngspice's d_cosim takes it.
// d_cosim hands a vector over most significant bit first: the first node of the SPICE vector is in[1].
`timescale 1ns/10ps
module sequencer_cosim (
    input  wire [1:0] in,  // CLK, RESET_N
    output wire [6:0] out  // EN_LOOP, RST_PIX, RST_MEM, SEL, SINK_EN, SAMPLE, READY
);
    // The run code looks for this line in the ngspice log, which shows that Icarus ran the netlist.
    initial $display("sequencer_cosim: Icarus runs the gate-level sequencer");

    sequencer gates (
        .CLK    (in[1]),
        .RESET_N(in[0]),
        .EN_LOOP(out[6]),
        .RST_PIX(out[5]),
        .RST_MEM(out[4]),
        .SEL    (out[3]),
        .SINK_EN(out[2]),
        .SAMPLE (out[1]),
        .READY  (out[0])
    );
endmodule
