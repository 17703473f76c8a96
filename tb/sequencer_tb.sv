// Self-checking testbench for the sequencer sample cycle and its asynchronous reset, driving the channel model.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime Period = 500.0;

    // TIMELINE
    // Rising edges after RESET_N release at which each step begins. Two edges
    // pass the synchroniser and the third leaves SLEEP.
    localparam int SettleEdge    = 3;
    localparam int ResetEdge     = SettleEdge + 6;
    localparam int IntegrateEdge = ResetEdge + 1;
    localparam int ReadEdge      = IntegrateEdge + 40;
    localparam int DoneEdge      = ReadEdge + 7;
    localparam int CycleEdges    = DoneEdge + 8;

    localparam realtime SignalDelay    = 41 * Period;  // reset release to signal SAMPLE
    localparam realtime ReferenceDelay = 1 * Period;   // reset release to reference SAMPLE
    localparam realtime LoopTime       = 40 * Period;

    // DECODE
    // The model adds its dark current to I_PH and the decode does not take it off, so the tolerance
    // carries it (0.1 % at 10 nA with the typical parameters).
    localparam real SignalTime      = SignalDelay * 1.0e-9;     // t_s, s
    localparam real ReferenceTime   = ReferenceDelay * 1.0e-9;  // t_rr, s
    localparam real Tolerance       = 0.005;
    localparam int  FixedPointSteps = 4;

    // Photocurrents of the full cycles in turn, A. Bright and dim cycles alternate so that a
    // count or a PD level left over from the cycle before shows up in the decode.
    real currents[9] = '{10.0e-9, 800.0e-9, 100.0e-9, 400.0e-9, 30.0e-9, 600.0e-9, 200.0e-9, 50.0e-9, 300.0e-9};

    // Drops in SLEEP (edges 0 to 2), SETTLE, RESET, INTEGRATE, R0 to R6 and DONE.
    int drop_edges[15] = '{0, 1, 2, SettleEdge + 2, ResetEdge, IntegrateEdge + 20,
                            ReadEdge, ReadEdge + 1, ReadEdge + 2, ReadEdge + 3,
                            ReadEdge + 4, ReadEdge + 5, ReadEdge + 6, DoneEdge,
                            DoneEdge + 5};

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic en_loop, rst_pix, rst_mem, sel, sink_en, sample, ready;

    int failures = 0;
    int line_checks = 0;
    int timed_cycles = 0;
    int edges = 0;
    int decoded_cycles = 0;
    real i_ph = 0.0;
    real pd, mem, col_pd, col_mem;
    int resets;

    sequencer dut (
        .CLK     (clk),
        .RESET_N (reset_n),
        .EN_LOOP (en_loop),
        .RST_PIX (rst_pix),
        .RST_MEM (rst_mem),
        .SEL     (sel),
        .SINK_EN (sink_en),
        .SAMPLE  (sample),
        .READY   (ready)
    );

    channel_model channel (
        .WAKE    (reset_n),
        .EN_LOOP (en_loop),
        .RST_PIX (rst_pix),
        .RST_MEM (rst_mem),
        .SEL     (sel),
        .SINK_EN (sink_en),
        .I_PH    (i_ph),
        .PD      (pd),
        .MEM     (mem),
        .COL_PD  (col_pd),
        .COL_MEM (col_mem),
        .RESETS  (resets)
    );

    always #(Period / 2) clk = ~clk;

    // EDGE COUNT
    always @(posedge clk or negedge reset_n)
        if (!reset_n) edges <= 0;
        else edges <= edges + 1;

    // EXPECTED LINES
    // {EN_LOOP, RST_PIX, RST_MEM, SEL, SINK_EN, SAMPLE, READY}
    function automatic logic [6:0] expected_lines(int edge_count);
        int step;
        if (edge_count >= DoneEdge) return 7'b000_0001;
        if (edge_count >= ReadEdge) begin
            step = edge_count - ReadEdge;
            return {1'b0, step == 3, step == 3, 1'b1, 1'b1, step == 1 || step == 5, 1'b0};
        end
        if (edge_count >= IntegrateEdge) return 7'b100_0000;
        if (edge_count >= ResetEdge) return 7'b011_0000;
        return 7'b000_0000;
    endfunction

    function automatic logic [6:0] lines();
        return {en_loop, rst_pix, rst_mem, sel, sink_en, sample, ready};
    endfunction

    // CYCLE-BY-CYCLE CHECK
    // Sampled 125 ns before each rising edge, clear of every clock and RESET_N event.
    always @(negedge clk) begin
        logic [6:0] want;
        #(Period / 4);
        want = reset_n ? expected_lines(edges) : 7'b0;
        line_checks++;
        if (lines() !== want) begin
            failures++;
            $display("FAIL %0t ns: edge %0d, lines %b, expected %b", $time, edges, lines(), want);
        end
    end

    // EDGE TIMES
    realtime rst_falls[$];
    realtime sample_rises[$];
    realtime loop_rises[$];
    realtime loop_falls[$];

    always @(negedge rst_pix) if (reset_n) rst_falls.push_back($realtime);
    always @(posedge sample) sample_rises.push_back($realtime);
    always @(posedge en_loop) loop_rises.push_back($realtime);
    always @(negedge en_loop) if (reset_n) loop_falls.push_back($realtime);

    // COLUMN READS
    // Taken 1 ps after SAMPLE rises, once the model has refreshed its columns.
    real mem_reads[$];
    real pd_reads[$];

    always @(posedge sample) begin
        #(0.001);
        mem_reads.push_back(col_mem);
        pd_reads.push_back(col_pd);
    end

    task automatic expect_time(string what, realtime measured, realtime target);
        if (measured != target) begin
            failures++;
            $display("FAIL %0t ns: %s is %0.1f ns, expected %0.1f ns", $time, what, measured, target);
        end
    endtask

    task automatic check_timing();
        if (rst_falls.size() != 2 || sample_rises.size() != 2
            || loop_rises.size() != 1 || loop_falls.size() != 1) begin
            failures++;
            $display("FAIL %0t ns: %0d RST_PIX falls, %0d SAMPLE rises, %0d/%0d EN_LOOP edges, expected 2, 2, 1/1",
                     $time, rst_falls.size(), sample_rises.size(), loop_rises.size(), loop_falls.size());
            return;
        end
        expect_time("signal sample delay", sample_rises[0] - rst_falls[0], SignalDelay);
        expect_time("reference sample delay", sample_rises[1] - rst_falls[1], ReferenceDelay);
        expect_time("EN_LOOP high time", loop_falls[0] - loop_rises[0], LoopTime);
        expect_time("EN_LOOP rise after reset release", loop_rises[0] - rst_falls[0], 0.0);
        timed_cycles++;
    endtask

    // PHOTOCURRENT DECODE
    // The decode's equations on the model's own tables. A read off a table leaves the cycle undecoded.
    function automatic real memory_step(int level);
        return channel.follower(channel.ColumnMem, channel.memory_at(level))
               - channel.follower(channel.ColumnMem, channel.memory_at(0));
    endfunction

    task automatic match_count(input real read, output int count, output bit found);
        int  last;
        real local_step;
        last = channel.memory_level.size() - 1;
        count = 0;
        for (int level = 1; level <= last; level++)
            if ($abs(read - memory_step(level)) < $abs(read - memory_step(count))) count = level;
        if (count == last || read >= memory_step(count))
            local_step = count == last ? memory_step(last) - memory_step(last - 1)
                                       : memory_step(count + 1) - memory_step(count);
        else
            local_step = count == 0 ? memory_step(1) : memory_step(count) - memory_step(count - 1);
        found = $abs(read - memory_step(count)) <= 0.25 * local_step;
    endtask

    // Inverse of the PD follower, linear between the transfer's points
    task automatic pd_input(input real column, output real level, output bit found);
        int last;
        int index;
        last = channel.pd_out.size() - 1;
        level = 0.0;
        found = column >= channel.pd_out[0] && column <= channel.pd_out[last];
        if (!found) return;
        index = 0;
        while (index < last - 1 && column > channel.pd_out[index + 1]) index++;
        level = channel.pd_in[index] + (column - channel.pd_out[index])
                * (channel.pd_in[index + 1] - channel.pd_in[index])
                / (channel.pd_out[index + 1] - channel.pd_out[index]);
    endtask

    // I (t_s - t_rr - m t_d(I)) = m Q_th + C_pd dV, solved by fixed-point steps from t_d = 0
    task automatic solve_current(input int count, input real dv, output real current, output bit found);
        real charge;
        real time_left;
        charge = count * channel.q_th + channel.c_pd * dv;
        current = charge / (SignalTime - ReferenceTime);
        found = charge > 0.0;
        repeat (FixedPointSteps) begin
            time_left = SignalTime - ReferenceTime - count * channel.dead_time_at(current);
            if (!found || time_left <= 0.0) begin
                found = 1'b0;
                return;
            end
            current = charge / time_left;
        end
    endtask

    task automatic decode_cycle();
        int  count;
        bit  count_found, signal_found, reference_found, current_found;
        real signal_level, reference_level, dv, current, error;
        if (mem_reads.size() != 2) begin
            failures++;
            $display("FAIL %0t ns: cycle at %0.1f nA not decoded, %0d column reads", $time, i_ph * 1.0e9,
                     mem_reads.size());
            return;
        end
        match_count(mem_reads[0] - mem_reads[1], count, count_found);
        pd_input(pd_reads[0], signal_level, signal_found);
        pd_input(pd_reads[1], reference_level, reference_found);
        dv = reference_level - signal_level;
        solve_current(count, dv, current, current_found);
        if (!(count_found && signal_found && reference_found && current_found)) begin
            failures++;
            $display("FAIL %0t ns: cycle at %0.1f nA not decoded, COL_MEM %0.6f V and %0.6f V, COL_PD %0.6f V and %0.6f V",
                     $time, i_ph * 1.0e9, mem_reads[0], mem_reads[1], pd_reads[0], pd_reads[1]);
            return;
        end
        error = (current - i_ph) / i_ph;
        decoded_cycles++;
        $display("decode %0t ns: %0.1f nA driven, m = %0d, dV = %0.6f V, %0.4f nA decoded, error %0.4f %%",
                 $time, i_ph * 1.0e9, count, dv, current * 1.0e9, error * 100.0);
        if ($abs(error) > Tolerance) begin
            failures++;
            $display("FAIL %0t ns: %0.1f nA decoded as %0.4f nA, error %0.4f %% beyond %0.1f %%", $time,
                     i_ph * 1.0e9, current * 1.0e9, error * 100.0, Tolerance * 100.0);
        end
    endtask

    // RESET CONTROL
    // RESET_N moves 100 ns to 200 ns after a rising edge, clear of both clock edges.
    task automatic release_reset();
        @(posedge clk);
        #100;
        rst_falls.delete();
        sample_rises.delete();
        loop_rises.delete();
        loop_falls.delete();
        mem_reads.delete();
        pd_reads.delete();
        reset_n = 1'b1;
    endtask

    task automatic drop_reset(string where);
        #100;
        reset_n = 1'b0;
        #1;
        if (lines() !== 7'b0) begin
            failures++;
            $display("FAIL %0t ns: lines %b 1 ns after RESET_N fell in %s", $time, lines(), where);
        end
    endtask

    // I_PH changes only while RESET_N is low, between cycles.
    int full_cycles = 0;

    task automatic full_cycle();
        i_ph = currents[full_cycles % $size(currents)];
        full_cycles++;
        release_reset();
        repeat (CycleEdges) @(posedge clk);
        #1 check_timing();
        decode_cycle();
    endtask

    task automatic sleep(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // SEQUENCE
    int expected_cycles = 0;

    // The model's femtosecond precision would otherwise set the unit of %t.
    initial begin
        $timeformat(-9, 3, "", 0);
        sleep(3);

        full_cycle();
        drop_reset("DONE");
        sleep(2);
        full_cycle();
        drop_reset("DONE");
        expected_cycles = 2;

        foreach (drop_edges[index]) begin
            sleep(2);
            release_reset();
            repeat (drop_edges[index]) @(posedge clk);
            drop_reset($sformatf("edge %0d", drop_edges[index]));
            sleep(2);
            full_cycle();
            drop_reset("DONE");
            expected_cycles++;
        end

        sleep(2);
        if (timed_cycles != expected_cycles || decoded_cycles != expected_cycles
            || expected_cycles < $size(currents) || line_checks < expected_cycles * CycleEdges) begin
            failures++;
            $display("FAIL: %0d cycles timed and %0d decoded of %0d, %0d line checks", timed_cycles, decoded_cycles,
                     expected_cycles, line_checks);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
