`timescale 1ns / 1ps

// ngspice d_cosim wrapper: its shim takes vectors of at most 31 bits and
// maps index 0 to the msb, and vlnggen lists ports in its own order
module sar_cosim (
    input  logic [4:0]  din,
    output logic [14:0] dstat,
    output logic [15:0] drowa,
    output logic [15:0] drowb,
    output logic [15:0] dcola,
    output logic [15:0] dcolb
);

    logic [31:0] row, col;

    sar logic_core (
        .clk        (din[4]),
        .rst_n      (din[3]),
        .range      (din[2]),
        .cmp        (din[1]),
        .bias_ok    (din[0]),
        .trk        (dstat[14]),
        .cmpreq     (dstat[13]),
        .g8         (dstat[12]),
        .code_range (dstat[11]),
        .valid      (dstat[10]),
        .code       (dstat[9:0]),
        .row        (row),
        .col        (col)
    );

    assign drowa = row[15:0];
    assign drowb = row[31:16];
    assign dcola = col[15:0];
    assign dcolb = col[31:16];

endmodule
