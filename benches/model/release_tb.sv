`timescale 1ns/1ps

module release_tb #(
    parameter int  CODE     = 24,
    parameter real OFF_A    = 20.0e-6,
    parameter real AMP_A    = 30.0e-6,
    parameter real RECORD_NS = 1000.0
);

    real        pd;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout, acquire, ready;
    logic [4:0] trim;
    real        release_ns;
    int         out;
    string      out_name;
    logic       recording = 1'b1;

    amebrx #(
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
        .trim_force (1'b1),
        .trim_in    (5'(CODE)),
        .dout       (dout),
        .acquire    (acquire),
        .ready      (ready),
        .trim       (trim)
    );

    // 62.5 MHz, rising at 8 ns + k 16 ns
    initial begin
        #8;
        forever begin
            clk = 1'b1;
            #8;
            clk = 1'b0;
            #8;
        end
    end

    initial begin
        #20 rst_n = 1'b1;
        #30 en = 1'b1;
    end

    // dark until acquire, then a 1010 with 200 ps edges, updated every 10 ps
    real phase;
    initial begin
        pd = 10.0e-9;
        release_ns = -1.0;
        @(posedge acquire);
        release_ns = $realtime;
        forever begin
            phase = $realtime - release_ns;
            phase = phase - 8.0 * $floor(phase / 8.0);
            if (phase < 0.2)
                pd = 10.0e-9 + OFF_A + AMP_A * phase / 0.2;
            else if (phase < 4.0)
                pd = 10.0e-9 + OFF_A + AMP_A;
            else if (phase < 4.2)
                pd = 10.0e-9 + OFF_A + AMP_A * (4.2 - phase) / 0.2;
            else
                pd = 10.0e-9 + OFF_A;
            #0.01;
        end
    end

    // shift and limiter output every 100 ps from 300 ns before the release
    initial begin
        if (!$value$plusargs("out=%s", out_name))
            out_name = "release_model.txt";
        out = $fopen(out_name, "w");
        $fwrite(out, "time shift lim_diff vpk_p vpk_n dout tia_diff\n");
        @(posedge acquire);
        #(RECORD_NS);
        recording = 1'b0;
        $fclose(out);
        $display("release_ns = %0.3f", release_ns);
        $finish;
    end

    // stamps are counted, because $realtime reaches $fwrite in whole ns under Verilator
    real  stamp_ns;
    initial begin
        stamp_ns = 200.0;
        #200.0;
        while (recording) begin
            $fwrite(out, "%.6e %.6e %.6e %.6e %.6e %0d %.6e\n", stamp_ns * 1.0e-9, dut.ls_diff,
                    dut.lim_diff, dut.vpk_p, dut.vpk_n, dout, dut.tia_diff);
            stamp_ns = stamp_ns + 0.1;
            #0.1;
        end
    end

endmodule
