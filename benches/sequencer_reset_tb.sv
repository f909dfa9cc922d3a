`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS   = 16.0;
    localparam real DRIVE_NS    = 4.0;      // inputs change after each rising edge
    localparam real CHECK_NS    = 12.0;     // outputs are read after each rising edge
    localparam int  EPISODES    = 8;
    localparam int  RUN_CYCLES  = 12500;
    localparam int  X_CYCLES    = 4;
    localparam int  HELD_CYCLES = 3;
    localparam int  OUTPUTS     = 6;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       dout = 1'bx;
    logic       trim_force = 1'bx;
    logic [4:0] trim_in = 5'bx;
    logic       pdn, pk_rst, acquire, ready;
    logic [4:0] code, trim;

    amebrx_seq dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .dout       (dout),
        .trim_force (trim_force),
        .trim_in    (trim_in),
        .pdn        (pdn),
        .pk_rst     (pk_rst),
        .acquire    (acquire),
        .ready      (ready),
        .code       (code),
        .trim       (trim)
    );

    // xorshift32 with a fixed seed
    logic [31:0] random_state = 32'h2545f491;

    function automatic logic [31:0] next_random();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        next_random = random_state;
    endfunction

    int unknown_in_reset = 0;
    int unknown_after_reset = 0;
    int reset_cycles = 0;
    int run_cycles = 0;
    int searched_wakes = 0;
    int forced_wakes = 0;

    function automatic int unknown_count();
        unknown_count = int'($isunknown(pdn)) + int'($isunknown(pk_rst)) + int'($isunknown(acquire))
                        + int'($isunknown(ready)) + int'($isunknown(code)) + int'($isunknown(trim));
    endfunction

    task automatic check_in_reset();
        unknown_in_reset += unknown_count();
        reset_cycles++;
    endtask

    // en changes about once in 128 cycles, so that wakes reach ready, and
    // trim_force and trim_in change only while en is low, as the pins require
    task automatic drive_random();
        logic [31:0] value;
        value = next_random();
        if (value[6:0] == 7'd0 || $isunknown(en))
            en = value[7];
        if (!en) begin
            trim_force = value[8] & value[9];
            trim_in = value[14:10];
        end
        dout = value[15];
    endtask

    task automatic drive_unknown();
        en = 1'bx;
        dout = 1'bx;
        trim_force = 1'bx;
        trim_in = 5'bx;
    endtask

    // next rising edge, then the drive and check points after it
    task automatic cycle_in_reset(input bit unknown_inputs);
        @(posedge clk);
        #(DRIVE_NS);
        if (unknown_inputs)
            drive_unknown();
        else
            drive_random();
        #(CHECK_NS - DRIVE_NS);
        check_in_reset();
    endtask

    logic ready_was = 1'b0;

    task automatic cycle_running();
        @(posedge clk);
        #(DRIVE_NS);
        drive_random();
        #(CHECK_NS - DRIVE_NS);
        unknown_after_reset += unknown_count();
        run_cycles++;
        if (ready === 1'b1 && ready_was !== 1'b1) begin
            if (trim_force)
                forced_wakes++;
            else
                searched_wakes++;
        end
        ready_was = ready;
    endtask

    // clock unknown until reset, then 62.5 MHz rising at 8 ns + k 16 ns
    initial begin
        #8;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        #5 rst_n = 1'b0;
        #0.5 check_in_reset();

        for (int episode = 0; episode < EPISODES; episode++) begin
            // inputs unknown, then random, with rst_n low
            for (int index = 0; index < X_CYCLES; index++)
                cycle_in_reset(1'b1);
            for (int index = 0; index < HELD_CYCLES; index++)
                cycle_in_reset(1'b0);

            // released between edges, then a run of random inputs
            @(negedge clk);
            #2 rst_n = 1'b1;
            ready_was = 1'b0;
            for (int index = 0; index < RUN_CYCLES; index++)
                cycle_running();

            // asserted again at a random point of the cycle
            #(0.5 + next_random() % 3);
            rst_n = 1'b0;
            #0.5 check_in_reset();
        end

        $display("reset_cycles = %0d", reset_cycles);
        $display("run_cycles = %0d", run_cycles);
        $display("searched_wakes = %0d", searched_wakes);
        $display("forced_wakes = %0d", forced_wakes);
        $display("unknown_in_reset = %0d", unknown_in_reset);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("unknown_outputs = %0d", unknown_in_reset + unknown_after_reset);
        $finish;
    end

endmodule
