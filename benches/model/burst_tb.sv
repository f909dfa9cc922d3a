`timescale 1ns/1ps

module burst_tb #(
    parameter real STEP_NS = 0.05
);

    localparam real DARK_A             = 10.0e-9;

    // sequencer timing: clock rising at 8 ns + k 16 ns, en at 50 ns
    localparam real PERIOD_NS          = 16.0;
    localparam real FIRST_EDGE_NS      = 8.0;
    localparam real RESET_NS           = 20.0;
    localparam real EN_NS              = 50.0;
    localparam int  ACQUIRE_CYCLES     = 22;
    localparam int  LIGHT_DELAY_CYCLES = 1;

    // light, 4 ns bits with 200 ps edges
    localparam real LIGHT_STEP_NS      = 0.05;
    localparam int  BIT_STEPS          = 80;
    localparam int  EDGE_STEPS         = 4;
    localparam int  BITS_PER_CYCLE     = 4;
    localparam int  FIRST_COUNTED      = (ACQUIRE_CYCLES - LIGHT_DELAY_CYCLES) * BITS_PER_CYCLE;
    localparam int  TAIL_BITS          = 4;

    // settings
    string pattern_name, out_name;
    int    bits_after_ready, run_bits, order;
    real   off_ua, amp_ua;

    task automatic read_settings();
        if (!$value$plusargs("pattern=%s", pattern_name))
            $fatal(1, "burst_tb: no +pattern=prbs7|prbs15|runs");
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "burst_tb: no +out=FILE");
        if (!$value$plusargs("off_ua=%f", off_ua) || !$value$plusargs("amp_ua=%f", amp_ua))
            $fatal(1, "burst_tb: no +off_ua= or +amp_ua=");
        if (off_ua < 0.0 || amp_ua <= 0.0)
            $fatal(1, "burst_tb: off level %f uA and amplitude %f uA are no light", off_ua, amp_ua);
        run_bits = 0;
        if (pattern_name == "prbs7") begin
            order = 7;
        end else if (pattern_name == "prbs15") begin
            order = 15;
        end else if (pattern_name == "runs") begin
            order = 0;
            if (!$value$plusargs("run_bits=%d", run_bits) || run_bits < 1)
                $fatal(1, "burst_tb: runs need +run_bits=N, N at least 1");
        end else begin
            $fatal(1, "burst_tb: unknown pattern %s", pattern_name);
        end

        // two runs of each level after ready, as the transistor testbench
        if (order == 0)
            bits_after_ready = 4 * run_bits;
        else if (!$value$plusargs("bits=%d", bits_after_ready) || bits_after_ready < 1)
            $fatal(1, "burst_tb: no +bits=N");
    endtask

    // clock, with the rising edges counted for the time stamps
    logic clk = 1'b0;
    int   edges = -1;
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            edges++;
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    function automatic real edge_ns(input int edge_index);
        edge_ns = FIRST_EDGE_NS + PERIOD_NS * edge_index;
    endfunction

    real        pd = DARK_A;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout, acquire, ready;
    logic [4:0] trim;

    amebrx #(
        .STEP_NS (STEP_NS),
`include "amebrx_params.svh"
    ) dut (
        .vdda       (1.2),
        .vssa       (0.0),
        .vddd       (1.2),
        .vssd       (0.0),
        .pd         (pd),
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .trim_force (1'b0),
        .trim_in    (5'd0),
        .dout       (dout),
        .acquire    (acquire),
        .ready      (ready),
        .trim       (trim)
    );

    initial begin
        #(RESET_NS) rst_n = 1'b1;
        #(EN_NS - RESET_NS) en = 1'b1;
    end

    // acquire and ready, read half a period after the edge that moves them
    int         acquire_edge = -1;
    int         ready_edge = -1;
    logic [4:0] ready_code = 5'd0;
    initial begin
        forever begin
            @(negedge clk);
            if (acquire && acquire_edge < 0)
                acquire_edge = edges;
            if (ready && ready_edge < 0) begin
                ready_edge = edges;
                ready_code = trim;
            end
        end
    end

    // pattern bits, from the light start on
    logic [14:0] state;
    int          sent = 0;

    function automatic logic next_bit();
        int index;
        index = sent;
        sent++;
        if (order == 0) begin
            if (index < FIRST_COUNTED)
                next_bit = (index % 2 == 0);
            else
                next_bit = ((index - FIRST_COUNTED) / run_bits) % 2 == 0;
        end else begin
            next_bit = state[0];
            state = (state >> 1) | (15'(state[0] ^ state[1]) << (order - 1));
        end
    endfunction

    // The PRBS is started so that its seed, with the longest run of ones, is the
    // first bit counted after ready.
    task automatic start_pattern();
        int period, skip;
        sent = 0;
        if (order > 0) begin
            period = (1 << order) - 1;
            skip = period - FIRST_COUNTED % period;
            state = 15'((1 << order) - 1);
            for (int index = 0; index < skip; index++)
                void'(next_bit());
            sent = 0;
        end
    endtask

    // Light from one clock after acquire, and dout's changes as seen on the light's
    // own grid. Every stamp is counted, because Verilator hands $realtime to $fwrite
    // in whole ns.
    int   out;
    int   step, into, last_bit;
    real  light_ns, level, previous, stamp_ns;
    logic dout_was;
    initial begin
        read_settings();
        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "burst_tb: cannot write %s", out_name);
        $fwrite(out, "pattern %s\nbits %0d\nrun_bits %0d\noff_ua %.6g\namp_ua %.6g\nstep_ns %.6g\n",
                pattern_name, bits_after_ready, run_bits, off_ua, amp_ua, STEP_NS);

        @(posedge acquire);
        light_ns = edge_ns(edges + LIGHT_DELAY_CYCLES);
        #(PERIOD_NS * LIGHT_DELAY_CYCLES);
        start_pattern();
        last_bit = FIRST_COUNTED + bits_after_ready + TAIL_BITS;
        previous = 0.0;
        level = 0.0;
        dout_was = dout;
        $fwrite(out, "light_ns %.3f\ndout %0d\n", light_ns, dout);

        step = 0;
        while (step < last_bit * BIT_STEPS) begin
            into = step % BIT_STEPS;
            if (into == 0) begin
                previous = level;
                level = (off_ua + amp_ua * (next_bit() ? 1.0 : 0.0)) * 1.0e-6;
            end
            if (into < EDGE_STEPS)
                pd = DARK_A + previous + (level - previous) * real'(into) / real'(EDGE_STEPS);
            else
                pd = DARK_A + level;
            if (dout !== dout_was) begin
                stamp_ns = light_ns + LIGHT_STEP_NS * real'(step);
                $fwrite(out, "edge %.3f %0d\n", stamp_ns, dout);
                dout_was = dout;
            end
            #(LIGHT_STEP_NS);
            step++;
        end

        stamp_ns = light_ns + LIGHT_STEP_NS * real'(step);
        $fwrite(out, "en_ns %.3f\nacquire_ns %.3f\nready_ns %.3f\ncode %0d\nend_ns %.3f\n", EN_NS,
                edge_ns(acquire_edge), ready_edge < 0 ? -1.0 : edge_ns(ready_edge), ready_code, stamp_ns);
        $fclose(out);
        $display("burst_tb: %s, %0d bits after ready, written to %s", pattern_name, bits_after_ready, out_name);
        $finish;
    end

endmodule
