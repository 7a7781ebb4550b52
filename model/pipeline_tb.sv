// Ten-bit pipeline of the stage model, seven ideal 1.5-bit stages and a 2-bit flash, with digital correction.
`timescale 1ns / 1ps

module ideal_stage (
    input  logic       rst_n,
    input  logic       sample,     // previous stage's p2e, sampled as it falls
    input  logic       amplify,    // own amplify phase
    input  real        vin,
    input  real        vref,
    output real        vout,
    output logic [1:0] code,       // D + 1
    output logic       p2e
);

    localparam real EDGE_NS = 0.5;

    always @(negedge sample or negedge rst_n) begin
        if (!rst_n) begin
            code = 2'd1;
            vout = 0.0;
        end else begin
            code = vin > 0.25 * vref ? 2'd2 : (vin > -0.25 * vref ? 2'd1 : 2'd0);
            vout = 2.0 * vin - ($itor(code) - 1.0) * vref;
        end
    end

    always @(amplify or rst_n)
        p2e <= #(EDGE_NS) amplify && rst_n;

endmodule

module ideal_flash (
    input  logic       rst_n,
    input  logic       sample,
    input  real        vin,
    input  real        vref,
    output logic [1:0] code
);

    always @(negedge sample or negedge rst_n) begin
        if (!rst_n)
            code = 2'd0;
        else
            code = (vin > -0.5 * vref) + (vin > 0.0) + (vin > 0.5 * vref);
    end

endmodule

module pipeline_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real VREF = 0.5;
    localparam integer STAGES = 8;         // 1.5-bit stages, the model first
    localparam integer RESET_CYCLES = 3;
    localparam real PI = 3.14159265358979;
    localparam real READ_NS = 0.1;

    // INPUT SETTINGS
    string input_kind = "ramp";
    integer conversions = 4096;
    real ramp_from = -1.02 * VREF;
    real ramp_to = 1.02 * VREF;
    real amplitude = 0.472;                // sine peak, differential V
    integer cycles = 1031;                 // sine cycles in the record, coherent
    real phase = 0.0;
    string codes_path;

    logic rst_n;
    logic clk;
    real vin;
    real residue [1:STAGES];
    logic [1:0] code [1:STAGES];
    logic [STAGES:1] p2e;
    logic [1:0] flash_code;
    logic dhi;
    logic dlo;
    logic p2;

    // ALIGNMENT
    // Stage k's code moves one register along at each later stage's sample, so all codes of a sample
    // meet at the flash; the index travels the same way to check the alignment
    logic [1:0] aligned [1:STAGES][2:STAGES + 1];
    integer index [1:STAGES + 1];

    integer applied = -1;
    integer written = 0;
    integer codes_file;

    // PIPELINE
    jasra_stage first (.rst_n, .clk, .vin, .vref(VREF), .vkick(0.0), .vout(residue[1]), .dhi, .dlo, .p2,
                       .p2e(p2e[1]));

    assign code[1] = dhi + dlo;

    genvar k;
    for (k = 2; k <= STAGES; k++) begin : stage
        ideal_stage ideal (.rst_n, .sample(p2e[k - 1]), .amplify(k % 2 == 0 ? clk : ~clk), .vin(residue[k - 1]),
                           .vref(VREF), .vout(residue[k]), .code(code[k]), .p2e(p2e[k]));
    end

    ideal_flash flash (.rst_n, .sample(p2e[STAGES]), .vin(residue[STAGES]), .vref(VREF), .code(flash_code));

    // DELAY LINES
    genvar m;
    for (m = 2; m <= STAGES + 1; m++) begin : align
        always @(negedge p2e[m - 1]) begin
            for (int j = 1; j < m; j++)
                aligned[j][m] = j == m - 1 ? code[j] : aligned[j][m - 1];
            index[m] = index[m - 1];
        end
    end

    // OVERLAP-ADD
    // Stage k's code D + 1 weighs 2^(9 - k) and the flash adds its own 0..3; the offsets of D cancel
    function automatic integer corrected;
        corrected = flash_code;
        for (int j = 1; j <= STAGES; j++)
            corrected = corrected + aligned[j][STAGES + 1] * (1 << (STAGES + 1 - j));
    endfunction

    // The flash and the last registers change on this edge too, so the sum is read a little later
    always @(negedge p2e[STAGES]) begin
        #(READ_NS);
        if (index[STAGES + 1] >= 0 && written < conversions) begin
            if (index[STAGES + 1] != written)
                $fatal(1, "pipeline_tb: conversion %0d arrived as %0d", written, index[STAGES + 1]);
            $fdisplay(codes_file, "%0d", corrected());
            written = written + 1;
            if (written == conversions) begin
                $fclose(codes_file);
                $display("pipeline_tb: %0d codes in %0s", written, codes_path);
                $finish;
            end
        end
    end

    // CLOCK, high first
    initial begin
        clk = 1'b1;
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // INPUT
    // A new value is applied in the middle of each sample phase and held as the clock falls
    function automatic real input_value(input integer n);
        if (input_kind == "ramp")
            input_value = ramp_from + (ramp_to - ramp_from) * n / (conversions - 1);
        else
            input_value = amplitude * $sin(2.0 * PI * cycles * n / conversions + phase);
    endfunction

    always @(negedge clk)
        index[1] = applied;

    initial begin
        void'($value$plusargs("input=%s", input_kind));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("ramp_from=%f", ramp_from));
        void'($value$plusargs("ramp_to=%f", ramp_to));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("phase=%f", phase));
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "pipeline_tb: no +codes=FILE");
        if (input_kind != "ramp" && input_kind != "sine")
            $fatal(1, "pipeline_tb: +input must be ramp or sine, not %0s", input_kind);
        if (conversions < 2)
            $fatal(1, "pipeline_tb: +conversions must be at least 2");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "pipeline_tb: cannot write %0s", codes_path);

        rst_n = 1'b0;
        vin = 0.0;
        for (int j = 1; j <= STAGES + 1; j++)
            index[j] = -1;
        repeat (RESET_CYCLES) @(posedge clk);
        #1 rst_n = 1'b1;

        for (int n = 0; n < conversions; n++) begin
            @(posedge clk);
            vin = input_value(n);
            applied = n;
        end
        @(posedge clk);
        applied = -1;
    end

endmodule
