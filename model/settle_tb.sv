// Settling bench of the stage model with the stimulus and load kick of the transistor settling bench.
`timescale 1ns / 1ps

module settle_tb;

    // TIMING
    localparam real SAMPLE_NS = 50.0;
    localparam real AMPLIFY_NS = 90.0;
    localparam real STOP_NS = 705.0;
    localparam real VCM = 0.75;
    localparam real VREF = 0.5;

    real vdd = 1.8;
    real kick_v = 0.0;         // next stage's charge on our outputs, magnitude, V
    real record_ns = 0.05;
    reg [8*1024-1:0] wave_path;

    logic rst_n;
    logic clk;
    real vin;
    real vkick;
    real vout;
    logic dhi;
    logic dlo;
    logic p2;
    logic p2e;
    integer wave;

    jasra_stage stage (.rst_n, .clk, .vin, .vref(VREF), .vkick, .vout, .dhi, .dlo, .p2, .p2e);

    // CLOCK, high first
    initial begin
        clk = 1'b1;
        forever begin
            #(SAMPLE_NS) clk = 1'b0;
            #(AMPLIFY_NS) clk = 1'b1;
        end
    end

    // INPUT, changed in the middle of each amplify phase; the kick opposes the coming residue
    initial begin
        if (!$value$plusargs("kick_v=%f", kick_v))
            $fatal(1, "settle_tb: no +kick_v=VOLTS");
        rst_n = 1'b1;
        vin = 0.3;
        vkick = -kick_v;
        #100.5 vin = 0.5;
        #140.0 vin = -0.5;  vkick = kick_v;
        #140.0 vin = 0.1;   vkick = -kick_v;
        #140.0 vin = -0.1;  vkick = kick_v;
    end

    // WAVE FILE in the columns of the transistor bench
    initial begin
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "settle_tb: no +wave=FILE");
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("record_ns=%f", record_ns));
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "settle_tb: cannot write %0s", wave_path);
        $fdisplay(wave, "time v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd)");
        #(record_ns / 2.0);
        while ($realtime <= STOP_NS) begin
            $fdisplay(wave, "%.6e %.9f %.9f %.3f %.3f %.3f %.3f %.6f %.6f %.6f %.6f %.6f %.3f",
                      $realtime * 1.0e-9, VCM + 0.5 * vout, VCM - 0.5 * vout,
                      p2 ? vdd : 0.0, p2e ? vdd : 0.0, dhi ? vdd : 0.0, dlo ? vdd : 0.0,
                      VCM + 0.5 * vin, VCM - 0.5 * vin, VCM + 0.5 * VREF, VCM - 0.5 * VREF, VCM, vdd);
            #(record_ns);
        end
        $fclose(wave);
        $finish;
    end

endmodule
