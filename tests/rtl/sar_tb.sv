`timescale 1ns / 1ps

// reset, first-frame and range-change cases of the sar logic, with an ideal comparator
module sar_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        range = 1'b0;
    logic        bias_ok = 1'b1;
    logic        cmp;
    logic        trk, cmpreq, g8, code_range, valid;
    logic [31:0] row, col;
    logic [9:0]  code;

    sar dut (.*);

    always #1250 clk = !clk;

    // tap from the one-hot decode, odd rows backwards
    function automatic int tap(input logic [31:0] rows, input logic [31:0] cols);
        int r, c;
        r = $clog2(rows);
        c = $clog2(cols);
        return 32 * r + ((r % 2) ? 31 - c : c);
    endfunction

    // input at the sample-and-hold in LSB above code 0, for each gain
    real input_lsb = 40.3;

    function automatic int expected(input logic gain8);
        return $rtoi(512.0 + input_lsb * (gain8 ? 8.0 : 1.0));
    endfunction

    logic held_g8;
    real  held;

    always @(negedge trk) begin
        held_g8 = g8;
        held = 512.0 + input_lsb * (g8 ? 8.0 : 1.0);
    end

    // the column gates are blanked during a comparison, so the comparator
    // decides on the tap that vdac held when the request rose
    int held_tap;

    always @(row, col)
        if (col != 0) held_tap = tap(row, col);

    assign cmp = held > held_tap;

    int passed = 0, failed = 0;

    task automatic judge(input string name, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t ns: code %0d code_range %b valid %b", name, $time, code, code_range, valid);
        end
    endtask

    task automatic next_valid(output bit seen);
        seen = 0;
        repeat (40) begin
            @(posedge clk);
            #10;
            if (valid) begin
                seen = 1;
                return;
            end
        end
    endtask

    bit seen;

    initial begin
        // reset: every output known while rst_n is low and the clock runs
        range = 1'b1;
        repeat (3) @(posedge clk);
        #10;
        judge("reset outputs known", !$isunknown({trk, cmpreq, g8, row, col, code, code_range, valid}));
        judge("reset holds valid low and tracks", !valid && trk && !cmpreq);
        judge("reset g8 follows range", g8 == 1'b1);

        // first frame after release converts at the pin's gain
        rst_n = 1'b1;
        next_valid(seen);
        judge("first frame published", seen);
        judge("first frame gain", code_range == 1'b1);
        judge("first frame code", code == expected(1'b1));

        // range toggled at each cycle of a frame: every valid code carries its own gain
        for (int cycle = 0; cycle < 16; cycle++) begin
            wait (dut.cycle == 4'(cycle));
            @(negedge clk);
            range = !range;
            repeat (2) begin
                next_valid(seen);
                judge($sformatf("range toggled in cycle %0d, code published", cycle), seen);
                judge($sformatf("range toggled in cycle %0d, code matches code_range", cycle),
                      code == expected(code_range));
            end
        end

        // no column gate is on while a comparison is requested
        repeat (32) begin
            @(negedge clk);
            #100;
            if (cmpreq) judge("column gates open during a comparison", col == 32'd0);
            else judge("one column gate on between comparisons", $countones(col) == 1);
        end

        // missing bias holds valid low, after the synchroniser's two edges
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        repeat (40) begin
            @(posedge clk);
            #10;
            if (valid) judge("valid low without bias", 1'b0);
        end
        judge("valid low without bias", !valid);
        bias_ok = 1'b1;
        next_valid(seen);
        judge("valid returns with bias", seen);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
