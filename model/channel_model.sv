// Real-number model of one bin-well channel, its parameters read from block runs of one corner.
`timescale 1ns / 1fs

module channel_model (
    input  logic WAKE,
    input  logic EN_LOOP,
    input  logic RST_PIX,
    input  logic RST_MEM,
    input  logic SEL,
    input  logic SINK_EN,
    input  real  I_PH,     // photocurrent, A
    output real  PD,
    output real  MEM,
    output real  COL_PD,
    output real  COL_MEM,
    output int   RESETS
);

    localparam realtime ReadTick      = 1.0;   // ns, outputs while the columns are on
    localparam realtime IntegrateTick = 10.0;  // ns, outputs otherwise
    localparam realtime LongestWait   = 1.0e9;
    localparam real     NeverSeconds  = 1.0e3;

    // PARAMETERS
    string corner;
    real   vdd;            // pixel supply, V
    real   vref;           // V
    real   c_pd;           // F
    real   i_dark;         // A
    real   top_leak;       // PD's leak towards VDDH per volt above it, A/V
    real   trip_offset;    // comparator trip above VREF, V
    real   q_th;           // charge from a release to the next trip, C
    real   reset_release;  // PD after RST_PIX falls, V
    real   dead_current[$];
    real   dead_time[$];   // trip to release, s
    real   delay_current[$];
    real   pulse_delay[$]; // trip to the reset pulse, s
    real   memory_level[$];
    real   pd_in[$];
    real   pd_out[$];
    real   mem_in[$];
    real   mem_out[$];

    localparam int ColumnPd  = 0;
    localparam int ColumnMem = 1;

    real v_trip;
    real self_release;
    bit  loaded = 1'b0;

    task automatic read_parameters(input string path);
        int    fd, fields;
        string line, key, word;
        real   first, second;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "channel_model: cannot open parameter file %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %g %g %s", key, first, second, word);
            if (key == "corner") begin
                fields = $sscanf(line, "%s %s", key, word);
                corner = word;
            end
            else if (key == "vdd_v") vdd = first;
            else if (key == "vref_v") vref = first;
            else if (key == "c_pd_f") c_pd = first;
            else if (key == "i_dark_a") i_dark = first;
            else if (key == "top_leak_a_per_v") top_leak = first;
            else if (key == "trip_offset_v") trip_offset = first;
            else if (key == "q_th_c") q_th = first;
            else if (key == "reset_release_v") reset_release = first;
            else if (key == "dead_time") begin
                dead_current.push_back(first);
                dead_time.push_back(second);
            end
            else if (key == "comparator_delay") begin
                delay_current.push_back(first);
                pulse_delay.push_back(second);
            end
            else if (key == "memory_level") memory_level.push_back(first);
            else if (key == "follower_pd") begin
                pd_in.push_back(first);
                pd_out.push_back(second);
            end
            else if (key == "follower_mem") begin
                mem_in.push_back(first);
                mem_out.push_back(second);
            end
            else $fatal(1, "channel_model: unknown parameter '%s' in %s", key, path);
            if (fields != ((key == "dead_time" || key == "comparator_delay" || key == "follower_pd" || key == "follower_mem") ? 3 : 2))
                $fatal(1, "channel_model: garbled line in %s: %s", path, line);
        end
        $fclose(fd);

        if (corner.len() == 0 || vdd <= 0.0 || vref <= 0.0 || c_pd <= 0.0 || q_th <= 0.0 || reset_release <= 0.0)
            $fatal(1, "channel_model: %s lacks a corner, supply, VREF, C_pd, Q_th or release level", path);
        if (dead_time.size() < 2 || pulse_delay.size() < 2 || memory_level.size() < 2
            || pd_in.size() < 2 || mem_in.size() < 2)
            $fatal(1, "channel_model: %s needs two or more points of each table", path);

        // units and order, as binwell/model.py checks them
        if (c_pd < 1.0e-15 || c_pd > 1.0e-9 || q_th < 1.0e-16 || q_th > 1.0e-9 || q_th / c_pd >= vdd
            || vdd > 6.0 || $abs(trip_offset) > 0.1 || top_leak < 0.0 || i_dark < 0.0)
            $fatal(1, "channel_model: %s holds a scalar outside its range (check its units)", path);
        if (delay_current.size() != dead_current.size())
            $fatal(1, "channel_model: %s has comparator_delay and dead_time at different currents", path);
        foreach (dead_current[index]) begin
            if (dead_current[index] != delay_current[index] || pulse_delay[index] <= 0.0
                || pulse_delay[index] >= dead_time[index] || dead_time[index] > 1.0e-5)
                $fatal(1, "channel_model: %s has delays out of order or range at %g A", path, dead_current[index]);
            if (index > 0 && dead_current[index] <= dead_current[index - 1])
                $fatal(1, "channel_model: %s has dead_time currents that do not rise", path);
        end
        foreach (pd_in[index])
            if (index > 0 && pd_in[index] <= pd_in[index - 1])
                $fatal(1, "channel_model: %s has follower_pd inputs that do not rise", path);
        foreach (mem_in[index])
            if (index > 0 && mem_in[index] <= mem_in[index - 1])
                $fatal(1, "channel_model: %s has follower_mem inputs that do not rise", path);
        foreach (memory_level[index])
            if (index > 0 && memory_level[index] <= memory_level[index - 1])
                $fatal(1, "channel_model: %s has memory levels that do not rise", path);
    endtask

    // TABLES
    // Linear between points, the follower transfers extended along their end slopes.
    function automatic real point_in(input int column, input int index);
        return column == ColumnPd ? pd_in[index] : mem_in[index];
    endfunction

    function automatic real point_out(input int column, input int index);
        return column == ColumnPd ? pd_out[index] : mem_out[index];
    endfunction

    function automatic real follower(input int column, input real vin);
        int last;
        int index;
        int high;
        int middle;
        last = (column == ColumnPd ? pd_in.size() : mem_in.size()) - 1;
        index = 0;
        high = last;
        while (high - index > 1) begin
            middle = (index + high) / 2;
            if (vin > point_in(column, middle)) index = middle;
            else high = middle;
        end
        return point_out(column, index)
               + (vin - point_in(column, index))
               * (point_out(column, index + 1) - point_out(column, index))
               / (point_in(column, index + 1) - point_in(column, index));
    endfunction

    // Delays linear in log(I) between the table's currents, flat beyond its ends
    function automatic real log_interpolate(input bit pulse, input real current);
        int  last;
        int  index;
        real share;
        real low;
        real high;
        last = (pulse ? delay_current.size() : dead_current.size()) - 1;
        if (current <= (pulse ? delay_current[0] : dead_current[0])) return pulse ? pulse_delay[0] : dead_time[0];
        if (current >= (pulse ? delay_current[last] : dead_current[last]))
            return pulse ? pulse_delay[last] : dead_time[last];
        index = 0;
        while (current > (pulse ? delay_current[index + 1] : dead_current[index + 1])) index++;
        low = pulse ? delay_current[index] : dead_current[index];
        high = pulse ? delay_current[index + 1] : dead_current[index + 1];
        share = $ln(current / low) / $ln(high / low);
        return pulse ? pulse_delay[index] + share * (pulse_delay[index + 1] - pulse_delay[index])
                     : dead_time[index] + share * (dead_time[index + 1] - dead_time[index]);
    endfunction

    function automatic real dead_time_at(input real current);
        return log_interpolate(1'b0, current);
    endfunction

    function automatic real pulse_delay_at(input real current);
        return log_interpolate(1'b1, current);
    endfunction

    // Past the top of the table MEM goes on with the last step.
    function automatic real memory_at(input int level);
        int last;
        last = memory_level.size() - 1;
        if (level <= last) return memory_level[level];
        return memory_level[last] + (level - last) * (memory_level[last] - memory_level[last - 1]);
    endfunction

    // PHOTODIODE
    // PD falls from its last start at (I_PH + dark current) / C_pd. Above VDDH it also leaks towards VDDH,
    // top_leak (PD - VDDH), so a ramp that starts there begins as an exponential towards VDDH - I / top_leak.
    // The reset switch holds PD at VDDH.
    real     v_start;
    realtime t_start;
    real     i_total;
    event    ramp_changed;

    // seconds from level down to VDDH
    function automatic real seconds_to_supply(input real level);
        if (level <= vdd || top_leak <= 0.0) return 0.0;
        if (i_total <= 0.0) return NeverSeconds;
        return c_pd / top_leak * $ln((i_total + top_leak * (level - vdd)) / i_total);
    endfunction

    function automatic real ramp(input realtime t);
        real elapsed;
        real above;
        real level;
        elapsed = (t - t_start) * 1.0e-9;
        level = v_start;
        above = seconds_to_supply(level);
        if (above > 0.0) begin
            if (elapsed < above)
                return vdd - i_total / top_leak
                       + (level - vdd + i_total / top_leak) * $exp(-top_leak * elapsed / c_pd);
            elapsed = elapsed - above;
            level = vdd;
        end
        level = level - i_total * elapsed / c_pd;
        return level > 0.0 ? level : 0.0;  // the photodiode's junction clamps at ground
    endfunction

    function automatic real pd_now();
        return RST_PIX ? vdd : ramp($realtime);
    endfunction

    task automatic restart(input real level);
        if (!loaded) return;
        v_start = level;
        t_start = $realtime;
        i_total = I_PH + i_dark;
        ->ramp_changed;
    endtask

    always @(I_PH) restart(pd_now());
    always @(negedge RST_PIX) restart(reset_release);

    // SELF-RESET LOOP
    // Armed while EN_LOOP is high. The comparator trips when PD reaches VREF plus its offset, and its
    // pulse starts t_c(I) later if EN_LOOP is still high. t_d(I) after the trip the pulse has ended, PD
    // starts again from its release level and MEM is one level up. A pulse that has started finishes
    // even if EN_LOOP falls meanwhile.
    function automatic realtime time_to_trip();
        real level;
        level = ramp($realtime);
        if (level <= v_trip) return 0.0;
        if (i_total <= 0.0) return LongestWait;
        return (seconds_to_supply(level) + ((level > vdd ? vdd : level) - v_trip) * c_pd / i_total) * 1.0e9;
    endfunction

    // The block runs time t_c and t_d from PD crossing VREF. From a trip at VREF + V_os that is C_pd V_os / I
    // more, so each reset takes Q_th + I t_d(I) at every current. A large negative offset at a low current
    // would leave less than nothing, which is held at zero.
    function automatic real after_trip(input real from_crossing);
        real delay;
        delay = i_total > 0.0 ? from_crossing + c_pd * trip_offset / i_total : from_crossing;
        return delay > 0.0 ? delay : 0.0;
    endfunction

    logic tripped;

    always begin : loop
        realtime wait_ns;
        real     to_pulse;
        real     to_release;
        if (!loaded) @(loaded);
        else if (!(WAKE && EN_LOOP && !RST_PIX)) @(WAKE or EN_LOOP or RST_PIX);
        else begin
            wait_ns = time_to_trip();
            tripped = 1'b0;
            fork : armed
                begin
                    if (wait_ns < LongestWait) begin
                        #(wait_ns) tripped = 1'b1;
                    end else #(LongestWait);
                end
                @(negedge EN_LOOP or negedge WAKE or posedge RST_PIX or ramp_changed);
            join_any
            disable armed;
            if (tripped) begin
                to_pulse = after_trip(pulse_delay_at(i_total));
                to_release = after_trip(dead_time_at(i_total));
                #(to_pulse * 1.0e9);
                if (WAKE && EN_LOOP) begin
                    #((to_release > to_pulse ? to_release - to_pulse : 0.0) * 1.0e9);
                    restart(self_release);
                    if (!RST_MEM) RESETS = RESETS + 1;
                end
            end
        end
    end

    // MEMORY
    always @(posedge RST_MEM) RESETS = 0;

    // OUTPUTS
    // The followers are static transfers; a column reads 0 V while SEL or its sink is off.
    task automatic refresh();
        if (!loaded) return;
        PD  = WAKE ? pd_now() : 0.0;
        MEM = WAKE ? memory_at(RESETS) : 0.0;
        COL_PD  = (WAKE && SEL && SINK_EN) ? follower(ColumnPd, PD) : 0.0;
        COL_MEM = (WAKE && SEL && SINK_EN) ? follower(ColumnMem, MEM) : 0.0;
    endtask

    always begin : outputs
        refresh();
        if (!loaded) @(loaded);
        else if (!WAKE) @(WAKE);
        else #(SEL ? ReadTick : IntegrateTick);
    end

    always @(SEL or SINK_EN or RST_PIX or RST_MEM or RESETS or ramp_changed) refresh();

    // SET-UP
    initial begin
        string path;
        RESETS = 0;
        if (!$value$plusargs("channel_params=%s", path))
            $fatal(1, "channel_model: no +channel_params=FILE given");
        read_parameters(path);
        v_trip = vref + trip_offset;
        self_release = vref + q_th / c_pd;
        loaded = 1'b1;
        restart(reset_release);
    end

endmodule
