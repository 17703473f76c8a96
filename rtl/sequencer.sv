// Sample-cycle sequencer for the bin-well pixel.
module sequencer (
    input  logic CLK,
    input  logic RESET_N,
    output logic EN_LOOP,
    output logic RST_PIX,
    output logic RST_MEM,
    output logic SEL,
    output logic SINK_EN,
    output logic SAMPLE,
    output logic READY
);

    localparam int SettleCycles    = 6;
    localparam int IntegrateCycles = 40;
    localparam int ReadSteps       = 7;
    localparam int CountBits       = $clog2(IntegrateCycles);

    // READ steps, as counter values
    localparam int SignalSample    = 1;
    localparam int ReadReset       = 3;
    localparam int ReferenceSample = 5;

    typedef enum logic [2:0] {
        SLEEP,
        SETTLE,
        RESET,
        INTEGRATE,
        READ,
        DONE
    } state_t;

    // HELD-FLOP CLOCK
    // Only the counter moves while integrating, so every other flop runs on a
    // clock that skips each edge between the one into INTEGRATE and the one into READ.
    state_t state, state_next;
    logic   held_enable;
    logic   held_clk;

    assign held_enable = state != INTEGRATE || state_next != INTEGRATE;

    clock_gate held_gate (
        .CLK      (CLK),
        .ENABLE   (held_enable),
        .GATED_CLK(held_clk)
    );

    // RESET SYNCHRONISER
    logic sync_first;
    logic running;

    always_ff @(posedge held_clk or negedge RESET_N) begin
        if (!RESET_N) begin
            sync_first <= 1'b0;
            running    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            running    <= sync_first;
        end
    end

    // NEXT STATE
    logic [CountBits-1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;

        case (state)
            SLEEP: begin
                count_next = '0;
                if (running) state_next = SETTLE;
            end
            SETTLE:
                if (count == CountBits'(SettleCycles - 1)) begin
                    state_next = RESET;
                    count_next = '0;
                end
            RESET: begin
                state_next = INTEGRATE;
                count_next = '0;
            end
            INTEGRATE:
                if (count == CountBits'(IntegrateCycles - 1)) begin
                    state_next = READ;
                    count_next = '0;
                end
            READ:
                if (count == CountBits'(ReadSteps - 1)) begin
                    state_next = DONE;
                    count_next = '0;
                end
            DONE:
                count_next = '0;
            default: begin
                state_next = SLEEP;
                count_next = '0;
            end
        endcase
    end

    // OUTPUT DECODE
    // Outputs are decoded from the next state and registered, so every line
    // leaves a flop and changes on the same edge as the state.
    logic reading;
    logic reset_next;
    logic sample_next;

    assign reading     = state_next == READ;
    assign reset_next  = state_next == RESET
                         || (reading && count_next == CountBits'(ReadReset));
    assign sample_next = reading && (count_next == CountBits'(SignalSample)
                                     || count_next == CountBits'(ReferenceSample));

    // COUNTER
    always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) count <= '0;
        else count <= count_next;

    // STATE AND OUTPUT FLOPS
    // RESET_N clears these directly. Its release needs no synchronising here
    // because every D input holds its reset value until running is set.
    logic rst_pix_q, rst_mem_q, sel_q, sink_en_q;

    always_ff @(posedge held_clk or negedge RESET_N) begin
        if (!RESET_N) begin
            state     <= SLEEP;
            EN_LOOP   <= 1'b0;
            rst_pix_q <= 1'b0;
            rst_mem_q <= 1'b0;
            sel_q     <= 1'b0;
            sink_en_q <= 1'b0;
            SAMPLE    <= 1'b0;
            READY     <= 1'b0;
        end else begin
            state     <= state_next;
            EN_LOOP   <= state_next == INTEGRATE;
            rst_pix_q <= reset_next;
            rst_mem_q <= reset_next;
            sel_q     <= reading;
            sink_en_q <= reading;
            SAMPLE    <= sample_next;
            READY     <= state_next == DONE;
        end
    end

    assign RST_PIX = rst_pix_q;
    assign RST_MEM = rst_mem_q;
    assign SEL     = sel_q;
    assign SINK_EN = sink_en_q;

endmodule
