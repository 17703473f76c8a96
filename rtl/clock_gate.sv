// Latch-based clock gate that passes CLK while ENABLE is held high.
module clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GATED_CLK
);

`ifdef SYNTHESIS
    (* keep *)
    sg13g2_lgcp_1 kit_cell (
        .CLK  (CLK),
        .GATE (ENABLE),
        .GCLK (GATED_CLK)
    );
`else
    // The RTL benches compile without the kit's cell models, so they get the
    // cell's own function here: a latch open while CLK is low, then an AND.
    logic enable_latched;

    always_latch
        if (!CLK) enable_latched <= ENABLE;

    assign GATED_CLK = CLK & enable_latched;
`endif

endmodule
