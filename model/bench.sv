`timescale 1ns / 1ps

// model bench: dc levels one a frame, or a coherent sine
//   +params=FILE +out=FILE +range=0|1 [+levels=FILE] [+sine=AMPLITUDE +cycles=N +frames=N] [+noise=1 +seed=N]
module coquina_bench;

    localparam real CLOCK_NS = 2500.0;
    localparam real FRAME_NS = 16 * CLOCK_NS;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0, rst_n = 1'b0, range = 1'b0, bias_ok = 1'b1, noisy = 1'b0;
    real  vin = 0.0;
    logic [9:0] code;
    logic       code_range, valid;

    coquina_model dut (.*);

    // 400 khz clock, reset over its first two rising edges
    always #(CLOCK_NS / 2) clk = !clk;

    string  params, out_path, levels_path;
    integer out, levels_file, frames, cycles, seed, published, noise_on, range_on;
    real    amplitude, level, frequency;
    bit     sine;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out=FILE is required");
        if (!$value$plusargs("range=%d", range_on)) $fatal(1, "+range=0|1 is required");
        noise_on = 0;
        seed = 1;
        void'($value$plusargs("noise=%d", noise_on));
        void'($value$plusargs("seed=%d", seed));
        range = range_on[0];
        noisy = noise_on[0];
        dut.seed = seed;
        dut.load(params);

        sine = $value$plusargs("sine=%f", amplitude);
        if (sine) begin
            if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("frames=%d", frames))
                $fatal(1, "+sine needs +cycles and +frames");
            frequency = cycles / (frames * FRAME_NS * 1.0e-9);
        end else begin
            if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "+levels=FILE or +sine=AMPLITUDE is required");
            levels_file = $fopen(levels_path, "r");
            if (levels_file == 0) $fatal(1, "cannot open %s", levels_path);
            frames = 0;
            if ($fscanf(levels_file, "%f\n", level) != 1) $fatal(1, "%s: no level", levels_path);
            vin = level;
        end

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot open %s", out_path);
        #(5 * CLOCK_NS) rst_n = 1'b1;
    end

    // sine input, evaluated at the sampling instant
    always @(negedge dut.trk)
        if (sine) vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

    // each published code, then the next level from the start of the next frame's track
    logic publishing = 1'b0;

    initial published = 0;

    always @(negedge clk) publishing <= dut.logic_core.run && dut.logic_core.frame_end;

    always @(posedge clk)
        if (publishing) begin
            #1;
            if (!valid) $fatal(1, "frame %0d published without valid", published);
            $fdisplay(out, "%0d %0d", code, code_range);
            published++;
            if (sine && published == frames) $finish;
            if (!sine) begin
                if ($fscanf(levels_file, "%f\n", level) != 1) $finish;
                vin = level;
            end
        end

endmodule
