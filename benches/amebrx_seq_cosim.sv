`timescale 1ns/1ps

// d_cosim maps the first node of each list to the vector's top bit
module amebrx_seq_cosim (
    input  logic [9:0]  in,
    output logic [13:0] out
);

    logic       pdn, pk_rst, acquire, ready;
    logic [4:0] code, trim;

    amebrx_seq sequencer (
        .clk        (in[9]),
        .rst_n      (in[8]),
        .en         (in[7]),
        .dout       (in[6]),
        .trim_force (in[5]),
        .trim_in    (in[4:0]),
        .pdn        (pdn),
        .pk_rst     (pk_rst),
        .acquire    (acquire),
        .ready      (ready),
        .code       (code),
        .trim       (trim)
    );

    assign out = {pdn, pk_rst, acquire, ready, code, trim};

endmodule
