// Sample cycles of the channel model with the sequencer's line timing, one photocurrent a cycle.
`timescale 1ns / 1fs

module channel_model_tb;

    localparam realtime Period    = 500.0;
    localparam realtime FirstLeft = 3200.0;      // bias settling after WAKE, as in the channel benches
    localparam int      Integrate = 40;          // clock periods
    localparam int      ReadSteps = 7;

    logic wake = 1'b0, en_loop = 1'b0, rst_pix = 1'b0, rst_mem = 1'b0, sel = 1'b0, sink_en = 1'b0;
    real  i_ph = 0.0;
    real  pd, mem, col_pd, col_mem;
    int   resets;

    channel_model dut (
        .WAKE   (wake),
        .EN_LOOP(en_loop),
        .RST_PIX(rst_pix),
        .RST_MEM(rst_mem),
        .SEL    (sel),
        .SINK_EN(sink_en),
        .I_PH   (i_ph),
        .PD     (pd),
        .MEM    (mem),
        .COL_PD (col_pd),
        .COL_MEM(col_mem),
        .RESETS (resets)
    );

    real reads[4];  // COL_MEM and COL_PD at the signal sample, then at the reference sample

    // Reads are taken a picosecond after the sample instant, once the model has refreshed its columns.
    task automatic sample(output real mem_read, output real pd_read);
        #(0.001);
        mem_read = col_mem;
        pd_read  = col_pd;
        #(Period - 0.001);
    endtask

    task automatic cycle(input real current, output int count);
        i_ph = current;

        // RESET
        rst_pix = 1'b1;
        rst_mem = 1'b1;
        #(Period);
        rst_pix = 1'b0;
        rst_mem = 1'b0;

        // INTEGRATE
        en_loop = 1'b1;
        #(Integrate * Period);
        en_loop = 1'b0;

        // READ: signal sample, read reset, reference sample
        sel = 1'b1;
        sink_en = 1'b1;
        #(Period);
        count = resets;
        sample(reads[0], reads[2]);
        #(Period);
        rst_pix = 1'b1;
        rst_mem = 1'b1;
        #(Period);
        rst_pix = 1'b0;
        rst_mem = 1'b0;
        #(Period);
        sample(reads[1], reads[3]);
        #(Period);
        sel = 1'b0;
        sink_en = 1'b0;
        #(Period);
    endtask

    initial begin
        string currents_path, reads_path;
        int    currents_file, reads_file, cycles, count;
        real   current;

        if (!$value$plusargs("currents=%s", currents_path) || !$value$plusargs("reads=%s", reads_path))
            $fatal(1, "channel_model_tb: give +currents=FILE and +reads=FILE");
        currents_file = $fopen(currents_path, "r");
        if (currents_file == 0) $fatal(1, "channel_model_tb: cannot open %s", currents_path);
        reads_file = $fopen(reads_path, "w");
        if (reads_file == 0) $fatal(1, "channel_model_tb: cannot write %s", reads_path);
        $fdisplay(reads_file, "# current_a resets col_mem_signal col_mem_reference col_pd_signal col_pd_reference");

        #(200.0);
        wake = 1'b1;
        #(FirstLeft - 200.0);
        cycles = 0;
        while ($fscanf(currents_file, "%g", current) == 1) begin
            cycle(current, count);
            $fdisplay(reads_file, "%.6e %0d %.9f %.9f %.9f %.9f", current, count, reads[0], reads[1], reads[2],
                      reads[3]);
            cycles++;
        end
        if (!$feof(currents_file)) $fatal(1, "channel_model_tb: %s holds a line that is not a current", currents_path);
        $fclose(reads_file);
        $display("channel_model_tb: %0d cycles", cycles);
        $finish;
    end

endmodule
