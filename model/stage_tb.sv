// Self-checking bench of the stage model: reset, then codes and residues over a ramp of inputs.
`timescale 1ns / 1ps

module stage_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real VREF = 0.5;
    localparam integer RESET_CYCLES = 3;
    localparam integer STEPS = 41;         // inputs from -vref to +vref

    logic rst_n;
    logic clk;
    real vin;
    real vout;
    logic dhi;
    logic dlo;
    logic p2;
    logic p2e;

    integer errors = 0;
    integer checked = 0;

    jasra_stage stage (.rst_n, .clk, .vin, .vref(VREF), .vkick(0.0), .vout, .dhi, .dlo, .p2, .p2e);

    initial begin
        clk = 1'b1;
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // UNKNOWN OUTPUTS
    // Checked at every clock edge once the first edge in reset has passed
    always @(clk) begin
        if ($realtime > PERIOD_NS && ((^{dhi, dlo, p2, p2e}) === 1'bx || vout != vout)) begin
            $display("FAIL: unknown output at %0t ns: dhi %b dlo %b p2 %b p2e %b vout %g",
                     $realtime, dhi, dlo, p2, p2e, vout);
            errors = errors + 1;
        end
    end

    // EXPECTED RESIDUE
    // Tolerance: the finite loop gain on the largest residue, five sigma of the noise and the Cs/Cf
    // error on both terms, with 0.5 mV left for settling
    function automatic real tolerance;
        real loop_gain;

        loop_gain = 10.0 ** (stage.a0_db / 20.0) * stage.beta;
        tolerance = 1.0 * VREF / (1.0 + loop_gain) + 5.0 * $sqrt(stage.noise_v2)
                    + 3.0 * VREF * (stage.ratio - 1.0 > 0.0 ? stage.ratio - 1.0 : 1.0 - stage.ratio) + 0.5e-3;
    endfunction

    task automatic check(input real input_v);
        integer code;
        integer expected;
        real ideal;
        real shifted;

        @(negedge clk);
        @(negedge p2e);
        code = dhi ? 1 : (dlo ? 0 : -1);
        shifted = input_v + stage.offset_v;
        expected = shifted > 0.25 * VREF ? 1 : (shifted > -0.25 * VREF ? 0 : -1);
        ideal = 2.0 * input_v - code * VREF;
        checked = checked + 1;
        if (dhi && !dlo) begin
            $display("FAIL: vin %.4f gives dhi without dlo", input_v);
            errors = errors + 1;
        end else if (code != expected) begin
            $display("FAIL: vin %.4f gives code %0d, expected %0d", input_v, code, expected);
            errors = errors + 1;
        end else if (vout - ideal > tolerance() || ideal - vout > tolerance()) begin
            $display("FAIL: vin %.4f gives residue %.6f, expected %.6f within %.6f", input_v, vout, ideal, tolerance());
            errors = errors + 1;
        end
    endtask

    // SEQUENCE
    initial begin
        rst_n = 1'b0;
        vin = 0.0;
        repeat (RESET_CYCLES) @(posedge clk);
        #1 rst_n = 1'b1;

        for (integer k = 0; k < STEPS; k = k + 1) begin
            @(posedge clk);
            vin = VREF * (2.0 * k / (STEPS - 1) - 1.0);
            check(vin);
        end

        // reset again in the middle of an amplify phase
        @(negedge clk);
        #20 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        if (vout != 0.0 || dhi || dlo || p2 || p2e) begin
            $display("FAIL: reset leaves vout %g dhi %b dlo %b p2 %b p2e %b", vout, dhi, dlo, p2, p2e);
            errors = errors + 1;
        end
        #1 rst_n = 1'b1;
        @(posedge clk);
        vin = 0.3;
        check(vin);

        if (errors == 0 && checked == STEPS + 1) begin
            $display("PASS: %0d conversions, reset and no unknown output", checked);
            $finish;
        end
        $fatal(1, "%0d errors in %0d conversions", errors, checked);
    end

endmodule
