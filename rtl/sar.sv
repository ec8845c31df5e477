`timescale 1ns / 1ps

// sar conversion and phase logic
module sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic        cmp,
    input  logic        bias_ok,
    output logic        trk,
    output logic        cmpreq,
    output logic        g8,
    output logic [31:0] row,
    output logic [31:0] col,
    output logic [9:0]  code,
    output logic        code_range,
    output logic        valid
);

    localparam logic [3:0] LAST_TRACK = 4'd5;
    localparam logic [3:0] LAST_CYCLE = 4'd15;
    localparam logic [9:0] MID_SCALE = 10'd512;

    // reset release, range and bias synchronisers
    logic [1:0] reset_sync;
    logic [1:0] range_sync;
    logic [1:0] bias_sync;
    // run clears the counter asynchronously, and g8 and frame_good also
    // sample it, because they must follow range and reset synchronously
    /* verilator lint_off SYNCASYNCNET */
    logic       run;
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bias_sync <= 2'b00;
        else        bias_sync <= {bias_sync[0], bias_ok};

    always_ff @(posedge clk)
        range_sync <= {range_sync[0], range};

    assign run = reset_sync[1];

    // frame counter, one cycle a step
    logic [3:0] cycle;
    logic       frame_end;
    logic       converting;

    assign frame_end  = cycle == LAST_CYCLE;
    assign converting = cycle > LAST_TRACK;

    always_ff @(posedge clk or negedge run)
        if (!run) cycle <= 4'd0;
        else      cycle <= cycle + 4'd1;

    always_ff @(posedge clk or negedge run)
        if (!run) trk <= 1'b1;
        else      trk <= frame_end || cycle < LAST_TRACK;

    // gain follows range in reset, then changes only as a frame starts
    always_ff @(posedge clk)
        if (!run || frame_end) g8 <= range_sync[1];

    // a frame is good if it began at its gain and the bias never dropped
    logic frame_good;

    always_ff @(posedge clk)
        if (!run || frame_end) frame_good <= 1'b1;
        else if (!bias_sync[1]) frame_good <= 1'b0;

    // compare request: set at the falling edge, cleared at the rising edge
    logic request_rise, request_fall;

    always_ff @(posedge clk or negedge run)
        if (!run) request_rise <= 1'b0;
        else      request_rise <= request_fall;

    always_ff @(negedge clk or negedge run)
        if (!run)            request_fall <= 1'b0;
        else if (converting) request_fall <= !request_rise;
        else                 request_fall <= request_rise;

    assign cmpreq = request_rise ^ request_fall;

    // successive approximation, bit 9 first
    logic [9:0] trial;
    logic [9:0] this_bit;

    assign this_bit = 10'd1 << (LAST_CYCLE - cycle);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            trial <= MID_SCALE;
        end else if (frame_end) begin
            trial <= MID_SCALE;
        end else if (converting) begin
            trial <= (trial & ~this_bit) | (cmp ? this_bit : 10'd0) | (this_bit >> 1);
        end

    // result of the frame, published as the next one starts
    logic published;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code       <= 10'd0;
            code_range <= 1'b0;
            published  <= 1'b0;
        end else if (frame_end) begin
            code       <= {trial[9:1], cmp};
            code_range <= g8;
            published  <= frame_good && bias_sync[1];
        end

    assign valid = published && bias_sync[1];

    // 32 x 32 tap decode, odd rows run backwards
    logic [4:0] tap_row, tap_column;

    assign tap_row    = trial[9:5];
    assign tap_column = trial[4:0] ^ {5{trial[5]}};
    assign row        = 32'd1 << tap_row;

    // the column gates open while a comparison is requested, so vdac holds on
    // its 16 pF as vs does on C1 and C2, and the comparator's gate charge moves
    // both inputs alike instead of only vs while the string restores vdac
    assign col        = cmpreq ? 32'd0 : 32'd1 << tap_column;

endmodule
