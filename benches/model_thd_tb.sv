// =============================================================================
// model_thd_tb.sv : model distortion against input amplitude and unit count
// =============================================================================

`timescale 1ns/1ps

module model_thd_tb;

    localparam real     PI        = 3.14159265358979;
    localparam realtime SAMPLE    = 250ns;
    localparam realtime HALF_CLK  = 15258.789ns;
    localparam int      HARMONICS = 5;
    localparam real     SETTLE    = 12.0e-3;  // s, after each amplitude step
    localparam real     WINDOW    = 8.0e-3;   // s, whole periods at 1, 2 and 4 kHz

    // Differential peak-to-peak input
    localparam int  LEVELS = 6;
    localparam real VPP [LEVELS] = '{0.02, 0.05, 0.1, 0.2, 0.3, 0.4};

    real        inp, inn;
    real        outp, outn, lp;
    logic       en = 0, clk = 0;
    logic [1:0] units = 2'd0;
    logic       rdy;

    // With FITTED defined, the parameters come from a corner's fit file
    // (nelba_bpf_fit.svh of the model bench) instead of the tt defaults.
`ifdef FITTED
    `include "nelba_bpf_fit.svh"
    `include "nelba_bpf_fit_params.svh"
    nelba_bpf #(.NOISE_W(0.0), `NELBA_BPF_FIT) dut (.*);
`else
    nelba_bpf #(.NOISE_W(0.0)) dut (.*);
`endif

    always #(HALF_CLK) clk = !clk;

    // -------------------------------------------------------------------------
    // Tone and harmonic demodulators
    // -------------------------------------------------------------------------

    real frequency = 1.0e3, peak = 0.0;
    real out_cos [HARMONICS + 1], out_sin [HARMONICS + 1];
    real in_cos, in_sin;
    real lp_cos [4], lp_sin [4];
    real cm_cos, cm_sin;
    int  taken;
    bit  integrating = 0;

    initial begin
        inp = dut.VCM;
        inn = dut.VCM;
    end

    always #(SAMPLE) begin
        real t, tone, out;
        t    = $realtime * 1.0e-9;
        tone = peak * $sin(2.0 * PI * frequency * t);
        inp  = dut.VCM + 0.5 * tone;
        inn  = dut.VCM - 0.5 * tone;
        if (integrating) begin
            out = outp - outn;
            for (int h = 1; h <= HARMONICS; h++) begin
                out_cos[h] = out_cos[h] + out * $cos(2.0 * PI * h * frequency * t);
                out_sin[h] = out_sin[h] + out * $sin(2.0 * PI * h * frequency * t);
            end
            for (int h = 1; h <= 3; h += 2) begin
                lp_cos[h] = lp_cos[h] + lp * $cos(2.0 * PI * h * frequency * t);
                lp_sin[h] = lp_sin[h] + lp * $sin(2.0 * PI * h * frequency * t);
            end
            cm_cos = cm_cos + 0.5 * (outp + outn) * $cos(4.0 * PI * frequency * t);
            cm_sin = cm_sin + 0.5 * (outp + outn) * $sin(4.0 * PI * frequency * t);
            in_cos = in_cos + tone * $cos(2.0 * PI * frequency * t);
            in_sin = in_sin + tone * $sin(2.0 * PI * frequency * t);
            taken  = taken + 1;
        end
    end

    // -------------------------------------------------------------------------
    // One amplitude
    // -------------------------------------------------------------------------
    // Harmonic peaks over whole periods once the step in amplitude has died
    // away. THD takes harmonics 2 to 5. The third harmonic of lp is kept as
    // well, because the loop cancels much of it at bp, and so is the second
    // harmonic of the output common mode, which sets the distortion.

    task automatic measure(input int count, input real vpp);
        real amplitude [HARMONICS + 1];
        real input_peak, distortion, lp_hd3, cm_2f;
        peak = 0.5 * vpp;
        #(SETTLE * 1.0e9 * 1ns);

        for (int h = 1; h <= HARMONICS; h++) begin
            out_cos[h] = 0.0;
            out_sin[h] = 0.0;
        end
        for (int h = 1; h <= 3; h += 2) begin
            lp_cos[h] = 0.0;
            lp_sin[h] = 0.0;
        end
        cm_cos      = 0.0;
        cm_sin      = 0.0;
        in_cos      = 0.0;
        in_sin      = 0.0;
        taken       = 0;
        integrating = 1;
        #(WINDOW * 1.0e9 * 1ns);
        integrating = 0;

        for (int h = 1; h <= HARMONICS; h++)
            amplitude[h] = 2.0 * $sqrt(out_cos[h] ** 2 + out_sin[h] ** 2) / real'(taken);
        input_peak = 2.0 * $sqrt(in_cos ** 2 + in_sin ** 2) / real'(taken);
        distortion = 0.0;
        for (int h = 2; h <= HARMONICS; h++)
            distortion = distortion + amplitude[h] ** 2;
        lp_hd3 = 10.0 * $log10((lp_cos[3] ** 2 + lp_sin[3] ** 2) / (lp_cos[1] ** 2 + lp_sin[1] ** 2));
        cm_2f  = 2.0 * $sqrt(cm_cos ** 2 + cm_sin ** 2) / real'(taken);

        $display("thd units=%0d f_hz=%0.1f vpp_mv=%0.1f in_pk_mv=%0.5f out_pk_mv=%0.5f hd2_db=%0.3f hd3_db=%0.3f hd4_db=%0.3f hd5_db=%0.3f thd_db=%0.3f gain_db=%0.4f lp_hd3_db=%0.3f cm_2f_mv=%0.4f",
            count, frequency, 1.0e3 * vpp, 1.0e3 * input_peak, 1.0e3 * amplitude[1],
            20.0 * $log10(amplitude[2] / amplitude[1]), 20.0 * $log10(amplitude[3] / amplitude[1]),
            20.0 * $log10(amplitude[4] / amplitude[1]), 20.0 * $log10(amplitude[5] / amplitude[1]),
            10.0 * $log10(distortion / amplitude[1] ** 2), 20.0 * $log10(amplitude[1] / input_peak),
            lp_hd3, 1.0e3 * cm_2f);
    endtask

    // -------------------------------------------------------------------------
    // Unit counts
    // -------------------------------------------------------------------------
    // The macro wakes again for each count, with the tone at the count's
    // nominal centre.

    initial begin
        int  counts [3] = '{1, 2, 4};
        real centres [3] = '{1.0e3, 2.0e3, 4.0e3};
        for (int index = 0; index < 3; index++) begin
            en        = 0;
            peak      = 0.0;
            units     = 2'(index);
            frequency = centres[index];
            #(20us);
            en = 1;
            wait (rdy);
            for (int level = 0; level < LEVELS; level++)
                measure(counts[index], VPP[level]);
        end
        $finish;
    end

endmodule
