`timescale 1ns/1ps

module sequencer_tb;

    // model settings that the expected values depend on
    localparam real DARK_A          = 10.0e-9;
    localparam real ZT_OHM          = 900.0;
    localparam real DAC_UNIT_A      = 2.27e-6;
    localparam real LS_GAIN         = 0.6;
    localparam real TIA_OFFSET_V    = 0.0;
    localparam real LS_OFFSET_V     = 0.0;
    localparam real SLICER_OFFSET_V = 0.0;    // the dark transfer below assumes none
    localparam real IDD_DOWN_A      = 1.0e-6;
    localparam real TEST_OFFSET_V   = 0.02;

    // The dark search is a DC problem, so the offset instances take 0.5 ns steps
    // to keep Icarus fast. The burst instance keeps a step well below its edges.
    localparam real STEP_NS         = 0.05;
    localparam real TRIM_STEP_NS    = 0.5;

    // an offset closer than this to a code's decision level gives no sure expectation
    localparam real MARGIN_V        = 0.25e-3;

    // sequencer timing in clock cycles
    localparam int  EN_TO_PDN       = 4;      // edges after the one before en rises
    localparam int  EN_TO_DOWN      = 3;
    localparam int  POWER_UP_CYCLES = 16;
    localparam int  SEARCH_CYCLES   = 5 * 3;
    localparam int  BOTTOM_CYCLES   = 3;      // the extra step when code 1 reads dark
    localparam int  ACQUIRE_CYCLES  = 22;
    localparam int  START_CODE      = 16;

    // clock, and inputs changed 10 ns after a rising edge as en is at 50 ns
    localparam real PERIOD_NS       = 16.0;
    localparam real FIRST_EDGE_NS   = 8.0;
    localparam real INPUT_DELAY_NS  = 10.0;
    localparam real WAKE_NS         = 902.0;
    localparam real WAKE_LIMIT_NS   = 1000.0;

    // light of a burst, 20 to 50 uA PRBS7 from acquire
    localparam real OFF_A           = 20.0e-6;
    localparam real AMP_A           = 30.0e-6;
    localparam real LIGHT_STEP_NS   = 0.05;
    localparam int  BIT_STEPS       = 80;     // 4 ns
    localparam int  EDGE_STEPS      = 4;      // 200 ps
    localparam real BIT_NS          = 4.0;
    localparam real SAMPLE_NS       = 3.0;    // bit centre plus the channel's delay
    localparam int  FIRST_CHECKED   = ACQUIRE_CYCLES * 4;
    localparam int  CHECKED_BITS    = 32;
    localparam int  PATTERN_BITS    = FIRST_CHECKED + CHECKED_BITS;

    localparam int  CASES           = 9;
    localparam int  FORCED_CODES    = 4;

    int failures = 0;

    function automatic real case_offset(input int index);
        case (index)
            0:       case_offset = -0.045;
            1:       case_offset = -0.0368;
            2:       case_offset = -0.025;
            3:       case_offset = -0.012;
            4:       case_offset = 0.0;
            5:       case_offset = 0.012;
            6:       case_offset = 0.020;
            7:       case_offset = 0.0368;
            default: case_offset = 0.045;
        endcase
    endfunction

    function automatic int forced_code(input int index);
        case (index)
            0:       forced_code = 0;
            1:       forced_code = 9;
            2:       forced_code = 16;
            default: forced_code = 31;
        endcase
    endfunction

    // dark transfer of the model: three inverting stages, so light is a negative lim_in
    function automatic real dark_lim_in(input int code, input real offset);
        dark_lim_in = LS_GAIN * (TIA_OFFSET_V - ZT_OHM * (DARK_A - DAC_UNIT_A * (2.0 * code - 31.0)))
                      + LS_OFFSET_V - offset;
    endfunction

    function automatic int expected_code(input real offset);
        int last_light;
        last_light = -1;
        for (int code = 0; code < 32; code++)
            if (dark_lim_in(code, offset) < 0.0)
                last_light = code;
        expected_code = (last_light == 31) ? 31 : last_light + 1;
    endfunction

    function automatic real offset_margin(input real offset);
        real level;
        offset_margin = 1.0;
        for (int code = 0; code < 32; code++) begin
            level = dark_lim_in(code, offset);
            if (level < 0.0)
                level = -level;
            if (level < offset_margin)
                offset_margin = level;
        end
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        $display("%-34s %s  %s", name, ok ? "PASS" : "FAIL", detail);
        if (!ok)
            failures++;
    endtask

    // clock, rising at 8 ns + k 16 ns; edges counts them for the time stamps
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

    task automatic input_slot();
        @(negedge clk);
        #(INPUT_DELAY_NS - PERIOD_NS / 2.0);
    endtask

    // outputs are read at falling edges, half a period after they change
    task automatic after_edge(input int edge_index);
        do
            @(negedge clk);
        while (edges < edge_index);
    endtask

    // the burst's instance at the test offset
    real        pd = DARK_A;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       trim_force = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       dout, acquire, ready;
    logic [4:0] trim;

    amebrx #(
        .STEP_NS         (STEP_NS),
        .ZT_OHM          (ZT_OHM),
        .DAC_UNIT_A      (DAC_UNIT_A),
        .LS_GAIN         (LS_GAIN),
        .TIA_OFFSET_V    (TIA_OFFSET_V),
        .LS_OFFSET_V     (LS_OFFSET_V),
        .SLICER_OFFSET_V (SLICER_OFFSET_V),
        .IDD_DOWN_A      (IDD_DOWN_A),
        .LIM_OFFSET_V    (TEST_OFFSET_V)
    ) dut (
        .vdda       (1.2),
        .vssa       (0.0),
        .vddd       (1.2),
        .vssd       (0.0),
        .pd         (pd),
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .trim_force (trim_force),
        .trim_in    (trim_in),
        .dout       (dout),
        .acquire    (acquire),
        .ready      (ready),
        .trim       (trim)
    );

    // PRBS7, x^7 + x^6 + 1 from all ones
    logic pattern [PATTERN_BITS];
    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int index = 0; index < PATTERN_BITS; index++) begin
            pattern[index] = state[0];
            state = {state[0] ^ state[1], state[6:1]};
        end
    end

    // Light from acquire to its fall. Updates are 10 ps off the 50 ps grid, so that
    // none meets a clock edge or a model step.
    initial begin
        int step, bit_index, into;
        real level, previous;
        forever begin
            @(posedge acquire);
            #0.01;
            step = 0;
            while (acquire) begin
                bit_index = step / BIT_STEPS;
                into = step % BIT_STEPS;
                level = (bit_index < PATTERN_BITS && pattern[bit_index]) ? 1.0 : 0.0;
                previous = (bit_index > 0 && bit_index <= PATTERN_BITS && pattern[bit_index - 1]) ? 1.0 : 0.0;
                if (into < EDGE_STEPS)
                    level = previous + (level - previous) * real'(into) / real'(EDGE_STEPS);
                pd = DARK_A + OFF_A + AMP_A * level;
                #(LIGHT_STEP_NS);
                step++;
            end
            pd = DARK_A;
        end
    end

    // dout at every bit's sampling point
    logic seen [PATTERN_BITS];
    int   seen_bits = 0;
    initial begin
        forever begin
            @(posedge acquire);
            seen_bits = 0;
            #(SAMPLE_NS);
            while (acquire && seen_bits < PATTERN_BITS) begin
                seen[seen_bits] = dout;
                seen_bits++;
                #(BIT_NS);
            end
        end
    end

    // Output changes seen at falling edges, counted by kind with the edge of the last
    // one. Only the monitor writes them, and a check compares them with a copy taken
    // at the start of its window, because Verilator 5.032 lost the monitor's writes
    // to variables that the checking process also cleared.
    localparam int PDN_FALL     = 0;
    localparam int PDN_RISE     = 1;
    localparam int ACQUIRE_RISE = 2;
    localparam int ACQUIRE_FALL = 3;
    localparam int READY_RISE   = 4;
    localparam int READY_FALL   = 5;
    localparam int CODE_CHANGE  = 6;
    localparam int KINDS        = 7;

    int         change_count [KINDS];
    int         change_edge [KINDS];
    int         window_start [KINDS];
    logic       pdn_was = 1'b1, acquire_was = 1'b0, ready_was = 1'b0;
    logic [4:0] code_was = 5'd0;

    // readback and power-down, over the whole run
    int readback_errors = 0;
    int down_errors = 0;
    int off_samples = 0, waking_samples = 0, acquire_samples = 0, ready_samples = 0;

    task automatic note(input int kind);
        change_count[kind]++;
        change_edge[kind] = edges;
    endtask

    task automatic open_window();
        for (int kind = 0; kind < KINDS; kind++)
            window_start[kind] = change_count[kind];
    endtask

    function automatic int changes(input int kind);
        changes = change_count[kind] - window_start[kind];
    endfunction

    function automatic bit once_at(input int kind, input int edge_index);
        once_at = changes(kind) == 1 && change_edge[kind] == edge_index;
    endfunction

    function automatic string seen_at(input int kind);
        if (changes(kind) == 0)
            seen_at = "none";
        else
            seen_at = $sformatf("%0d times, last at edge %0d", changes(kind), change_edge[kind]);
    endfunction

    function automatic bit idd_down();
        real error;
        error = dut.idd - IDD_DOWN_A;
        idd_down = (error < 1.0e-12) && (error > -1.0e-12);
    endfunction

    initial begin
        for (int kind = 0; kind < KINDS; kind++) begin
            change_count[kind] = 0;
            change_edge[kind] = -1;
        end
        forever begin
            @(negedge clk);
            if (!dut.pdn && pdn_was)
                note(PDN_FALL);
            if (dut.pdn && !pdn_was)
                note(PDN_RISE);
            if (acquire && !acquire_was)
                note(ACQUIRE_RISE);
            if (!acquire && acquire_was)
                note(ACQUIRE_FALL);
            if (ready && !ready_was)
                note(READY_RISE);
            if (!ready && ready_was)
                note(READY_FALL);
            if (dut.code != code_was)
                note(CODE_CHANGE);
            pdn_was = dut.pdn;
            acquire_was = acquire;
            ready_was = ready;
            code_was = dut.code;

            if (trim != dut.code)
                readback_errors++;
            if (dut.pdn) begin
                off_samples++;
                if (dout || acquire || ready || !dut.pk_rst || !idd_down())
                    down_errors++;
            end else if (ready) begin
                ready_samples++;
            end else if (acquire) begin
                acquire_samples++;
            end else begin
                waking_samples++;
            end
        end
    end

    // checks

    task automatic check_power_down(input string name);
        check({name, ".outputs"}, dut.pdn && !acquire && !ready && !dout && dut.pk_rst,
              $sformatf("pdn %0d pk_rst %0d acquire %0d ready %0d dout %0d",
                        dut.pdn, dut.pk_rst, acquire, ready, dout));
        check({name, ".idd"}, idd_down(), $sformatf("%0.3f uA, power-down %0.3f uA",
                                                    dut.idd * 1.0e6, IDD_DOWN_A * 1.0e6));
    endtask

    // en high, then pdn, acquire and ready at their edges, the code, and the light after ready
    task automatic check_wake(input string name, input int start, input bit forced, input int code);
        int  pdn_edge, acquire_edge, ready_edge, mismatches;
        real wake_ns;

        pdn_edge = start + EN_TO_PDN;
        acquire_edge = pdn_edge + POWER_UP_CYCLES + (forced ? 0 : SEARCH_CYCLES);
        ready_edge = acquire_edge + ACQUIRE_CYCLES;
        after_edge(acquire_edge + (PATTERN_BITS * 4 + 15) / 16 + 1);

        check({name, ".pdn_release"}, once_at(PDN_FALL, pdn_edge) && changes(PDN_RISE) == 0,
              $sformatf("falls %s, expected once at edge %0d", seen_at(PDN_FALL), pdn_edge));
        check({name, ".acquire"}, once_at(ACQUIRE_RISE, acquire_edge) && acquire,
              $sformatf("rises %s, expected once at edge %0d", seen_at(ACQUIRE_RISE), acquire_edge));
        check({name, ".ready"}, once_at(READY_RISE, ready_edge) && ready,
              $sformatf("rises %s, expected once at edge %0d", seen_at(READY_RISE), ready_edge));
        wake_ns = edge_ns(change_edge[READY_RISE]) - (edge_ns(start) + INPUT_DELAY_NS);
        check({name, ".wake_ns"}, wake_ns == WAKE_NS - (forced ? SEARCH_CYCLES * PERIOD_NS : 0.0)
                                  && wake_ns <= WAKE_LIMIT_NS,
              $sformatf("%0.1f ns from en to ready", wake_ns));
        check({name, ".code"}, trim == 5'(code) && dut.code == 5'(code),
              $sformatf("trim %0d, expected %0d", trim, code));

        if (forced) begin
            // 0 to 16 on leaving OFF, then straight to trim_in
            check({name, ".no_search"}, changes(CODE_CHANGE) == ((code == START_CODE) ? 1 : 2),
                  $sformatf("%0d code changes", changes(CODE_CHANGE)));
        end else begin
            mismatches = 0;
            for (int index = FIRST_CHECKED; index < PATTERN_BITS; index++)
                if (index >= seen_bits || seen[index] != pattern[index])
                    mismatches++;
            check({name, ".bits_after_ready"}, mismatches == 0,
                  $sformatf("%0d of %0d bits differ from the light", mismatches, CHECKED_BITS));
        end
    endtask

    task automatic wake(input string name, input bit forced, input int code);
        int start;
        input_slot();
        start = edges;
        open_window();
        en = 1'b1;
        check_wake(name, start, forced, code);
    endtask

    // en low, then every output down after the synchroniser's latency
    task automatic power_down(input string name);
        int start, down_edge;
        bit was_up;
        input_slot();
        start = edges;
        was_up = !dut.pdn;
        open_window();
        en = 1'b0;
        down_edge = start + EN_TO_DOWN;
        after_edge(down_edge);
        check({name, ".latency"}, was_up && once_at(PDN_RISE, down_edge) && dut.pk_rst && !acquire && !ready
                                  && (changes(ACQUIRE_FALL) == 0 || once_at(ACQUIRE_FALL, down_edge))
                                  && (changes(READY_FALL) == 0 || once_at(READY_FALL, down_edge)),
              $sformatf("pdn rises %s, expected once at edge %0d, then pk_rst %0d acquire %0d ready %0d",
                        seen_at(PDN_RISE), down_edge, dut.pk_rst, acquire, ready));
        after_edge(down_edge + 1);
        check_power_down(name);
    endtask

    // en dropped a given number of cycles after it rose
    task automatic en_low_case(input string name, input int cycles);
        int start;
        input_slot();
        start = edges;
        en = 1'b1;
        after_edge(start + cycles);
        power_down({"en_low_", name});
        wake({"en_low_", name, ".wake"}, 1'b0, expected_code(TEST_OFFSET_V));
        power_down({"en_low_", name, ".sleep"});
    endtask

    task automatic reset_case(input string name, input int cycles);
        int start;
        input_slot();
        start = edges;
        en = 1'b1;
        after_edge(start + cycles);
        input_slot();
        rst_n = 1'b0;
        #0.1;
        check({"rst_", name, ".outputs"},
              !acquire && !ready && trim == 5'd0 && dut.pdn && dut.pk_rst && dut.code == 5'd0 && !dout,
              $sformatf("acquire %0d ready %0d trim %0d pdn %0d pk_rst %0d code %0d dout %0d",
                        acquire, ready, trim, dut.pdn, dut.pk_rst, dut.code, dout));
        check({"rst_", name, ".idd"}, idd_down(), $sformatf("%0.3f uA", dut.idd * 1.0e6));
        after_edge(edges + 2);

        // released with en still high, so a wake starts at once
        input_slot();
        start = edges;
        open_window();
        rst_n = 1'b1;
        check_wake({"rst_", name, ".wake"}, start, 1'b0, expected_code(TEST_OFFSET_V));
        power_down({"rst_", name, ".sleep"});
    endtask

    // offset instances

    logic                     case_rst_n = 1'b0;
    logic                     case_en = 1'b0;
    logic                     case_force = 1'b0;
    logic [CASES - 1:0][4:0]  case_probe = '0;
    logic [CASES - 1:0]       case_dout, case_acquire, case_ready;
    logic [CASES - 1:0][4:0]  case_trim;
    logic [CASES - 1:0][4:0]  found;
    logic [CASES - 1:0]       below_light, at_light;
    bit                       cases_done = 1'b0;

    for (genvar index = 0; index < CASES; index++) begin : cases
        amebrx #(
            .STEP_NS         (TRIM_STEP_NS),
            .ZT_OHM          (ZT_OHM),
            .DAC_UNIT_A      (DAC_UNIT_A),
            .LS_GAIN         (LS_GAIN),
            .TIA_OFFSET_V    (TIA_OFFSET_V),
            .LS_OFFSET_V     (LS_OFFSET_V),
            .SLICER_OFFSET_V (SLICER_OFFSET_V),
            .IDD_DOWN_A      (IDD_DOWN_A),
            .LIM_OFFSET_V    (case_offset(index))
        ) dut (
            .vdda       (1.2),
            .vssa       (0.0),
            .vddd       (1.2),
            .vssd       (0.0),
            .pd         (DARK_A),
            .clk        (clk),
            .rst_n      (case_rst_n),
            .en         (case_en),
            .trim_force (case_force),
            .trim_in    (case_probe[index]),
            .dout       (case_dout[index]),
            .acquire    (case_acquire[index]),
            .ready      (case_ready[index]),
            .trim       (case_trim[index])
        );
    end

    function automatic logic [4:0] case_probe_below(input int index);
        case_probe_below = (found[index] == 5'd0) ? 5'd0 : found[index] - 5'd1;
    endfunction

    // dout read with the code forced, at the edge where acquire rises: the same
    // settling time as a search step, and the detectors still in reset
    task automatic read_forced(output logic [CASES - 1:0] light);
        int start;
        input_slot();
        start = edges;
        case_force = 1'b1;
        case_en = 1'b1;
        while (edges < start + EN_TO_PDN + POWER_UP_CYCLES)
            @(posedge clk);
        light = case_dout;
        input_slot();
        case_en = 1'b0;
        case_force = 1'b0;
        after_edge(edges + EN_TO_DOWN + 1);
    endtask

    initial begin
        int start;
        #20 case_rst_n = 1'b1;

        // search
        input_slot();
        start = edges;
        case_en = 1'b1;
        after_edge(start + EN_TO_PDN + POWER_UP_CYCLES + SEARCH_CYCLES + BOTTOM_CYCLES);
        found = case_trim;
        input_slot();
        case_en = 1'b0;
        after_edge(edges + EN_TO_DOWN + 1);

        // the code below the one found, then the code found
        for (int index = 0; index < CASES; index++)
            case_probe[index] = case_probe_below(index);
        read_forced(below_light);
        case_probe = found;
        read_forced(at_light);
        cases_done = 1'b1;
    end

    function automatic string reading(input logic light);
        reading = light ? "light" : "dark";
    endfunction

    task automatic check_offset_case(input int index);
        real   offset;
        int    code;
        string name;
        offset = case_offset(index);
        code = expected_code(offset);
        name = $sformatf("search_%0.1fmV", offset * 1.0e3);
        check({name, ".code"}, found[index] == 5'(code) && offset_margin(offset) >= MARGIN_V,
              $sformatf("code %0d, expected %0d (%0.2f mV from a decision level)",
                        found[index], code, offset_margin(offset) * 1.0e3));
        check({name, ".last_light"}, (found[index] == 5'd0 || below_light[index])
                                     && (found[index] == 5'd31 || !at_light[index]),
              $sformatf("code %0d reads %s, code %0d reads %s", case_probe_below(index),
                        reading(below_light[index]), found[index], reading(at_light[index])));
    endtask

    // sequence

    initial begin
        #20 rst_n = 1'b1;
        input_slot();
        check_power_down("power_down_at_start");

        // normal wake, en at 50 ns
        wake("wake", 1'b0, expected_code(TEST_OFFSET_V));
        power_down("en_low_ready");

        // en low in every other state, each followed by a full wake
        wake("en_low_ready.wake", 1'b0, expected_code(TEST_OFFSET_V));
        power_down("en_low_ready.sleep");
        en_low_case("power_up", EN_TO_PDN + 5);
        en_low_case("search", EN_TO_PDN + POWER_UP_CYCLES + 7);
        en_low_case("acquire", EN_TO_PDN + POWER_UP_CYCLES + SEARCH_CYCLES + 5);

        // a one-cycle pulse of en, which never leaves power-down
        begin
            int start;
            input_slot();
            start = edges;
            open_window();
            en = 1'b1;
            input_slot();
            en = 1'b0;
            after_edge(start + EN_TO_PDN + 4);
            check("en_low_off.stays_down", changes(PDN_FALL) == 0 && changes(ACQUIRE_RISE) == 0
                                           && changes(READY_RISE) == 0,
                  $sformatf("pdn falls %s", seen_at(PDN_FALL)));
            check_power_down("en_low_off");
            wake("en_low_off.wake", 1'b0, expected_code(TEST_OFFSET_V));
            power_down("en_low_off.sleep");
        end

        // trim_force
        for (int index = 0; index < FORCED_CODES; index++) begin
            int code;
            code = forced_code(index);
            input_slot();
            trim_force = 1'b1;
            trim_in = 5'(code);
            wake($sformatf("trim_force_%0d", code), 1'b1, code);
            power_down($sformatf("trim_force_%0d.sleep", code));
            input_slot();
            trim_force = 1'b0;
            trim_in = 5'd0;
        end

        // rst_n in a search and in a burst
        reset_case("search", EN_TO_PDN + POWER_UP_CYCLES + 8);
        reset_case("burst", EN_TO_PDN + POWER_UP_CYCLES + SEARCH_CYCLES + ACQUIRE_CYCLES + 10);

        // offsets across the trim range
        wait (cases_done);
        for (int index = 0; index < CASES; index++)
            check_offset_case(index);

        check("trim_readback", readback_errors == 0 && off_samples > 0 && waking_samples > 0
                               && acquire_samples > 0 && ready_samples > 0,
              $sformatf("%0d mismatches in %0d off, %0d waking, %0d acquire and %0d ready cycles",
                        readback_errors, off_samples, waking_samples, acquire_samples, ready_samples));
        check("power_down_outputs", down_errors == 0 && off_samples > 0,
              $sformatf("%0d of %0d cycles with pdn high", down_errors, off_samples));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "sequencer_tb: no end after 100 us");
    end

endmodule
