`timescale 1ns / 1ps

// real-number model of the channel around the sar logic
module coquina_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic       bias_ok,
    input  real        vin,
    input  logic       noisy,
    output logic [9:0] code,
    output logic       code_range,
    output logic       valid
);

    localparam real VCM = 0.9;

    // block parameters, loaded from the decks' figures
    real pga_p [0:3];
    real hold_p [0:2];
    real drift_p [0:2];
    real cmp_p [0:2];
    real pga_noise, ktc_noise, cmp_noise;
    real tap [0:1023];
    integer seed;

    // sar logic, unchanged
    logic        trk, cmpreq, g8, cmp;
    logic [31:0] row, col;

    sar logic_core (
        .clk(clk), .rst_n(rst_n), .range(range), .cmp(cmp), .bias_ok(bias_ok),
        .trk(trk), .cmpreq(cmpreq), .g8(g8), .row(row), .col(col),
        .code(code), .code_range(code_range), .valid(valid)
    );

    function automatic real gauss(input real sigma);
        gauss = noisy ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    function automatic real quadratic(input real p0, input real p1, input real p2, input real x);
        quadratic = p0 + p1 * x + p2 * x * x;
    endfunction

    function automatic integer one_hot(input logic [31:0] lines);
        one_hot = -1;
        for (int index = 0; index < 32; index++)
            if (lines[index]) one_hot = index;
    endfunction

    // pga: cubic transfer and its sampled noise, clipped at the rails
    real vpga;

    function automatic real pga(input real x);
        real volts;
        volts = pga_p[0] + pga_p[1] * x + pga_p[2] * x * x + pga_p[3] * x * x * x + gauss(pga_noise);
        pga = volts < 0.0 ? 0.0 : (volts > 2.0 * VCM ? 2.0 * VCM : volts);
    endfunction

    // sample and hold: pedestal against level, drift over the ten comparisons, kT/C
    real vs_sampled, vs_drift, vs;
    integer comparison;

    // ph0 opens after the phase generator's delay
    localparam real SAMPLE_DELAY_NS = 150.0;

    always @(negedge trk) begin
        #(SAMPLE_DELAY_NS);
        vpga       = pga(vin);
        vs_sampled = vpga + quadratic(hold_p[0], hold_p[1], hold_p[2], vpga - VCM) + gauss(ktc_noise);
        vs_drift   = quadratic(drift_p[0], drift_p[1], drift_p[2], vpga - VCM);
        comparison = 0;
    end

    // dac: the tap that the row and column gates select, held while they are closed
    integer trial;
    real    vdac;

    always @(row or col) begin
        int r, c;
        r = one_hot(row);
        c = one_hot(col);
        if (r >= 0 && c >= 0) trial = 32 * r + (c ^ (r[0] ? 31 : 0));
    end

    // comparator: trip point against level, input-referred noise
    always @(posedge cmpreq) begin
        vs   = vs_sampled + vs_drift * comparison / 9.0;
        vdac = tap[trial];
        cmp  <= vs - vdac + gauss(cmp_noise) > quadratic(cmp_p[0], cmp_p[1], cmp_p[2], vs - VCM);
        comparison = comparison + 1;
    end

    // parameter file: one "name value" pair a line, every parameter exactly once
    localparam real UNSET = -1.0e30;

    function automatic bit unset(input real value);
        unset = value == UNSET;
    endfunction

    task automatic load(input string path);
        integer fd, count, index;
        string  name;
        real    value;
        bit     missing;

        for (index = 0; index < 1024; index++) tap[index] = UNSET;
        for (index = 0; index < 4; index++) pga_p[index] = UNSET;
        for (index = 0; index < 3; index++) begin
            hold_p[index] = UNSET;
            drift_p[index] = UNSET;
            cmp_p[index] = UNSET;
        end
        pga_noise = UNSET;
        ktc_noise = UNSET;
        cmp_noise = UNSET;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        count = 0;
        while (!$feof(fd)) begin
            if ($fscanf(fd, "%s %f\n", name, value) != 2) $fatal(1, "%s: unreadable line after %0d", path, count);
            count++;
            if ($sscanf(name, "tap_%d", index) == 1 && index >= 0 && index < 1024) tap[index] = value;
            else if (name == "pga_p0") pga_p[0] = value;
            else if (name == "pga_p1") pga_p[1] = value;
            else if (name == "pga_p2") pga_p[2] = value;
            else if (name == "pga_p3") pga_p[3] = value;
            else if (name == "pga_noise") pga_noise = value;
            else if (name == "hold_p0") hold_p[0] = value;
            else if (name == "hold_p1") hold_p[1] = value;
            else if (name == "hold_p2") hold_p[2] = value;
            else if (name == "drift_p0") drift_p[0] = value;
            else if (name == "drift_p1") drift_p[1] = value;
            else if (name == "drift_p2") drift_p[2] = value;
            else if (name == "ktc_noise") ktc_noise = value;
            else if (name == "cmp_p0") cmp_p[0] = value;
            else if (name == "cmp_p1") cmp_p[1] = value;
            else if (name == "cmp_p2") cmp_p[2] = value;
            else if (name == "cmp_noise") cmp_noise = value;
            else $fatal(1, "%s: unknown parameter %s", path, name);
        end
        $fclose(fd);

        missing = unset(pga_noise) || unset(ktc_noise) || unset(cmp_noise);
        for (index = 0; index < 1024; index++) missing |= unset(tap[index]);
        for (index = 0; index < 4; index++) missing |= unset(pga_p[index]);
        for (index = 0; index < 3; index++) missing |= unset(hold_p[index]) || unset(drift_p[index]) || unset(cmp_p[index]);
        if (missing || count != 1024 + 16) $fatal(1, "%s: %0d lines, a parameter missing or repeated", path, count);
    endtask

endmodule
