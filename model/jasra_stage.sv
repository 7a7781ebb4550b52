// Timed real-number model of the Jasra 1.5-bit MDAC stage, one conversion per clock.
`timescale 1ns / 1ps

module jasra_stage (
    input  logic rst_n,
    input  logic clk,          // high half samples, low half amplifies
    input  real  vin,          // differential input, V
    input  real  vref,         // differential reference, V
    input  real  vkick,        // next stage's charge on the open outputs as amplification starts, V
    output real  vout,         // differential residue, V
    output logic dhi,
    output logic dlo,
    output logic p2,           // amplify phase
    output logic p2e           // early end of p2, where the next stage samples
);

    localparam real PI = 3.14159265358979;

    // PARAMETERS OF THE CORNER
    real gbw_hz;               // OTA gain-bandwidth with the amplify phase's load
    real a0_db;                // OTA DC gain
    real pole_hz;              // non-dominant pole of the amplify loop
    real slew_a;               // OTA output current with the pair fully steered
    real gm_s;                 // OTA transconductance
    real beta;                 // feedback factor Cf / (Cs + Cf + Cp)
    real ratio_sigma;          // sigma of Cs/Cf
    real offset_v;             // comparator offset, input-referred
    real noise_v2;             // output-referred noise of one conversion
    real rise_delay_ns;        // clock fall to p2 rise
    real fall_delay_ns;        // clock rise to p2e fall

    real step_ns = 0.02;       // integration step while amplifying
    integer noise_seed = 1;
    integer mismatch_seed = 0; // 0 for the nominal Cs/Cf

    // DERIVED
    real ratio;                // Cs/Cf
    real load_f;               // CL = beta gm / omega_u
    real output_s;             // OTA output conductance gm / A0
    real pole_rad;

    // ONE CONVERSION
    real sampled;
    real ideal;                // residue with an infinite loop gain
    real current;              // OTA output current behind the non-dominant pole
    integer decision;

    // PARAMETER FILE
    // One "name value" pair a line, every name once, from +jasra_params=FILE; # starts a comment line
    task automatic load_parameters;
        string path;
        string line;
        string name;
        string rest;
        integer file;
        integer count;
        integer seen;
        real value;

        if (!$value$plusargs("jasra_params=%s", path))
            $fatal(1, "jasra_stage: no +jasra_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "jasra_stage: cannot open %0s", path);
        seen = 0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "jasra_stage: garbled line in %0s: %0s", path, line);
            if      (name == "gbw_hz")         begin gbw_hz        = value; seen = seen | (1 << 0); end
            else if (name == "a0_db")          begin a0_db         = value; seen = seen | (1 << 1); end
            else if (name == "pole_hz")        begin pole_hz       = value; seen = seen | (1 << 2); end
            else if (name == "slew_a")         begin slew_a        = value; seen = seen | (1 << 3); end
            else if (name == "gm_s")           begin gm_s          = value; seen = seen | (1 << 4); end
            else if (name == "beta")           begin beta          = value; seen = seen | (1 << 5); end
            else if (name == "ratio_sigma")    begin ratio_sigma   = value; seen = seen | (1 << 6); end
            else if (name == "offset_v")       begin offset_v      = value; seen = seen | (1 << 7); end
            else if (name == "noise_v2")       begin noise_v2      = value; seen = seen | (1 << 8); end
            else if (name == "rise_delay_ns")  begin rise_delay_ns = value; seen = seen | (1 << 9); end
            else if (name == "fall_delay_ns")  begin fall_delay_ns = value; seen = seen | (1 << 10); end
            else
                $fatal(1, "jasra_stage: unknown parameter %0s in %0s", name, path);
        end
        $fclose(file);
        if (seen != 11'h7ff)
            $fatal(1, "jasra_stage: %0s lacks parameters (mask %h)", path, seen);
        if (gbw_hz <= 0.0 || pole_hz <= 0.0 || slew_a <= 0.0 || gm_s <= 0.0 || beta <= 0.0 || beta >= 1.0
            || noise_v2 < 0.0 || ratio_sigma < 0.0 || rise_delay_ns < 0.0)
            $fatal(1, "jasra_stage: a parameter in %0s is out of range", path);
    endtask

    // LOOP
    // The pair gives gm times its input up to the slew current, the non-dominant pole delays that
    // current, and the load integrates it less what the output conductance takes:
    //   vx = beta (ideal - vout)
    //   d(current)/dt = omega_p (clip(gm vx, slew_a) - current)
    //   CL d(vout)/dt = current - vout gm / A0
    // Small signals see the two-pole loop omega_u/s / (1 + s/omega_p) with omega_u = beta gm / CL,
    // and a large step slews at slew_a / CL until the error falls to slew_a / (beta gm).
    task automatic derive;
        load_f = gm_s / (2.0 * PI * gbw_hz);
        output_s = gm_s / 10.0 ** (a0_db / 20.0);
        pole_rad = 2.0 * PI * pole_hz;
    endtask

    function automatic real pair_current(input real output_v);
        real wanted;

        wanted = gm_s * beta * (ideal - output_v);
        pair_current = wanted > slew_a ? slew_a : (wanted < -slew_a ? -slew_a : wanted);
    endfunction

    function automatic real output_slope(input real output_v, input real drive);
        output_slope = (drive - output_v * output_s) / load_f;
    endfunction

    function automatic real current_slope(input real output_v, input real drive);
        current_slope = pole_rad * (pair_current(output_v) - drive);
    endfunction

    // Fourth-order Runge-Kutta over one step, cut so that omega_p h stays below 0.5 for stability
    task automatic advance(input real step_s);
        integer parts;

        parts = $rtoi(pole_rad * step_s / 0.5) + 1;
        repeat (parts)
            runge_kutta(step_s / parts);
    endtask

    task automatic runge_kutta(input real h);
        real v1, v2, v3, v4;
        real i1, i2, i3, i4;

        v1 = output_slope(vout, current);
        i1 = current_slope(vout, current);
        v2 = output_slope(vout + 0.5 * h * v1, current + 0.5 * h * i1);
        i2 = current_slope(vout + 0.5 * h * v1, current + 0.5 * h * i1);
        v3 = output_slope(vout + 0.5 * h * v2, current + 0.5 * h * i2);
        i3 = current_slope(vout + 0.5 * h * v2, current + 0.5 * h * i2);
        v4 = output_slope(vout + h * v3, current + h * i3);
        i4 = current_slope(vout + h * v3, current + h * i3);
        vout = vout + h / 6.0 * (v1 + 2.0 * v2 + 2.0 * v3 + v4);
        current = current + h / 6.0 * (i1 + 2.0 * i2 + 2.0 * i3 + i4);
    endtask

    // SET-UP
    initial begin
        load_parameters();
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("mismatch_seed=%d", mismatch_seed));
        if (step_ns <= 0.0)
            $fatal(1, "jasra_stage: step_ns must be positive");
        ratio = 1.0;
        if (mismatch_seed != 0)
            ratio = 1.0 + ratio_sigma * $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
        derive();
    end

    // SAMPLE AND DECIDE
    // The input is held and both comparators latch as the clock falls
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dhi <= 1'b0;
            dlo <= 1'b0;
            decision = 0;
            sampled = 0.0;
            ideal = 0.0;
        end else begin
            sampled = vin;
            decision = sampled + offset_v > 0.25 * vref ? 1 : (sampled + offset_v > -0.25 * vref ? 0 : -1);
            dhi <= decision == 1;
            dlo <= decision != -1;
            ideal = (1.0 + ratio) * sampled - decision * ratio * vref
                    + $sqrt(noise_v2) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        end
    end

    // PHASES
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p2 <= 1'b0;
            p2e <= 1'b0;
        end else begin
            vout = vkick;
            #(rise_delay_ns);
            if (rst_n && !clk) begin
                current = 0.0;
                p2 <= 1'b1;
                p2e <= 1'b1;
            end
        end
    end

    always @(posedge clk) begin
        #(fall_delay_ns);
        p2e <= 1'b0;
        p2 <= 1'b0;
    end

    // RESIDUE
    always begin
        #(step_ns);
        if (!rst_n)
            vout = 0.0;
        else if (p2e)
            advance(step_ns * 1.0e-9);
    end

endmodule
