// =============================================================================
// model_f0_tb.sv : centre frequency of the fitted model at one unit
// =============================================================================

`timescale 1ns/1ps

module model_f0_tb;

    `include "nelba_bpf_fit.svh"

    localparam real     PI       = 3.14159265358979;
    localparam real     AMPL     = 0.01;      // V, differential peak, small signal
    localparam realtime SAMPLE   = 250ns;
    localparam realtime HALF_CLK = 15258.789ns;

    real        inp = FIT_VCM, inn = FIT_VCM;
    real        outp, outn, lp;
    logic       en = 0, clk = 0;
    logic [1:0] units = 2'd0;
    logic       rdy;

    `include "nelba_bpf_fit_params.svh"
    nelba_bpf #(`NELBA_BPF_FIT) dut (.*);

    always #(HALF_CLK) clk = !clk;

    // -------------------------------------------------------------------------
    // Tone and demodulator
    // -------------------------------------------------------------------------

    real frequency = 0, phase_acc = 0, in_acc = 0, quad_acc = 0;
    bit  integrating = 0;

    always #(SAMPLE) begin
        real t, tone;
        t    = $realtime * 1.0e-9;
        tone = AMPL * $sin(2.0 * PI * frequency * t);
        inp  = FIT_VCM + 0.5 * tone;
        inn  = FIT_VCM - 0.5 * tone;
        if (integrating) begin
            in_acc   = in_acc   + (outp - outn) * $sin(2.0 * PI * frequency * t);
            quad_acc = quad_acc + (outp - outn) * $cos(2.0 * PI * frequency * t);
        end
    end

    // Phase of the output against the tone after the filter has settled,
    // over whole periods, in degrees.
    task automatic measure(input real f, output real phase, output real gain);
        realtime period;
        frequency = f;
        period    = 1.0e9 / f * 1ns;
        #(period * $ceil(12.0e-3 * f));
        in_acc      = 0;
        quad_acc    = 0;
        integrating = 1;
        #(period * 4);
        integrating = 0;
        phase = 180.0 / PI * $atan2(quad_acc, in_acc);
        gain  = 2.0 * $sqrt(in_acc * in_acc + quad_acc * quad_acc)
                / (4.0 * 1.0e9 / f / (SAMPLE / 1ns)) / AMPL;
    endtask

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // The band-pass phase falls through zero at f0. Bisection over two
    // octaves about Gm/(2 pi C) of the bp node.

    initial begin
        real low, high, mid, phase, gain, estimate;
        #(5us);
        en = 1;
        wait (rdy);
        estimate = FIT_GM_1 / (2.0 * PI * FIT_C_BP_1);
        low  = estimate / 2.0;
        high = estimate * 2.0;

        measure(low, phase, gain);
        if (phase <= 0.0) begin
            $display("model: phase %0.2f deg at %0.1f Hz, no zero crossing above", phase, low);
            $fatal(1);
        end
        measure(high, phase, gain);
        if (phase >= 0.0) begin
            $display("model: phase %0.2f deg at %0.1f Hz, no zero crossing below", phase, high);
            $fatal(1);
        end

        repeat (18) begin
            mid = $sqrt(low * high);
            measure(mid, phase, gain);
            if (phase > 0.0)
                low = mid;
            else
                high = mid;
        end
        mid = $sqrt(low * high);
        measure(mid, phase, gain);
        $display("model_f0_hz = %0.3f", mid);
        $display("model_gain_f0_db = %0.3f", 20.0 * $log10(gain));
        $finish;
    end

endmodule
