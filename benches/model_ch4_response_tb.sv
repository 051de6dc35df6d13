// =============================================================================
// model_ch4_response_tb.sv : model channel response, f0 and bandwidth
// =============================================================================

`timescale 1ns/1ps

module model_ch4_response_tb;

    localparam real     PI       = 3.14159265358979;
    localparam realtime SAMPLE   = 250ns;
    localparam realtime HALF_CLK = 15258.789ns;
    localparam real     AMPL     = 0.01;      // V, differential peak, small signal
    localparam real     SETTLE   = 10.0e-3;   // s, after each frequency step
    localparam real     WINDOW   = 4.0e-3;    // s, at least, and never under 4 periods
    localparam int      POINTS   = 24;        // 100 Hz to 20 kHz, 10 a decade
    localparam int      HALVINGS = 16;

    real        inp, inn;
    real        outp, outn;
    logic       en = 0, clk = 0;
    logic [1:0] units = 2'd0;
    logic       rdy;

    nelba_ch4 #(.NOISE_W(0.0)) dut (.*);

    always #(HALF_CLK) clk = !clk;

    // -------------------------------------------------------------------------
    // Tone and demodulator
    // -------------------------------------------------------------------------
    // Output and input are demodulated over the same samples, so the window's
    // end effects cancel in their ratio.

    real frequency = 1.0e3;
    real out_cos, out_sin, in_cos, in_sin;
    bit  integrating = 0;

    initial begin
        inp = dut.VCM;
        inn = dut.VCM;
    end

    always #(SAMPLE) begin
        real t, tone, c, s;
        t    = $realtime * 1.0e-9;
        c    = $cos(2.0 * PI * frequency * t);
        s    = $sin(2.0 * PI * frequency * t);
        tone = AMPL * s;
        inp  = dut.VCM + 0.5 * tone;
        inn  = dut.VCM - 0.5 * tone;
        if (integrating) begin
            out_cos = out_cos + (outp - outn) * c;
            out_sin = out_sin + (outp - outn) * s;
            in_cos  = in_cos + tone * c;
            in_sin  = in_sin + tone * s;
        end
    end

    task automatic measure(input real f, output real gain_db, output real phase_deg);
        realtime period;
        frequency = f;
        period    = 1.0e9 / f * 1ns;
        #(period * $ceil(SETTLE * f));
        out_cos     = 0.0;
        out_sin     = 0.0;
        in_cos      = 0.0;
        in_sin      = 0.0;
        integrating = 1;
        #(period * (WINDOW * f > 4.0 ? $ceil(WINDOW * f) : 4.0));
        integrating = 0;
        gain_db   = 10.0 * $log10((out_cos ** 2 + out_sin ** 2) / (in_cos ** 2 + in_sin ** 2));
        phase_deg = 180.0 / PI * ($atan2(out_cos, out_sin) - $atan2(in_cos, in_sin));
        if (phase_deg > 180.0)
            phase_deg = phase_deg - 360.0;
        if (phase_deg <= -180.0)
            phase_deg = phase_deg + 360.0;
    endtask

    // -------------------------------------------------------------------------
    // Searches
    // -------------------------------------------------------------------------
    // Bisection in log frequency between two sweep points. f0 is where the
    // phase falls through zero, the band edges where the gain crosses the peak
    // less 3.0103 dB. rising says which way the measure crosses target.

    typedef enum {PHASE, GAIN} measure_t;

    task automatic bisect(input measure_t what, input real target, input bit rising,
                          input real low_in, input real high_in, output real result);
        real low, high, mid, gain_db, phase_deg, value;
        low  = low_in;
        high = high_in;
        repeat (HALVINGS) begin
            mid = $sqrt(low * high);
            measure(mid, gain_db, phase_deg);
            value = (what == PHASE) ? phase_deg : gain_db;
            if ((value < target) == rising)
                low = mid;
            else
                high = mid;
        end
        result = $sqrt(low * high);
    endtask

    // -------------------------------------------------------------------------
    // Unit counts
    // -------------------------------------------------------------------------

    initial begin
        int  counts [2] = '{1, 4};
        logic [1:0] codes [2] = '{2'd0, 2'd2};
        real f [POINTS], gain [POINTS], phase [POINTS];
        real f0, peak_db, edge_db, low, high, phase_f0;
        int  at;

        for (int index = 0; index < 2; index++) begin
            en    = 0;
            units = codes[index];
            #(20us);
            en = 1;
            wait (rdy);

            for (int k = 0; k < POINTS; k++) begin
                f[k] = 100.0 * 10.0 ** (real'(k) / 10.0);
                measure(f[k], gain[k], phase[k]);
                $display("response units=%0d f_hz=%0.3f gain_db=%0.4f phase_deg=%0.3f",
                    counts[index], f[k], gain[k], phase[k]);
            end

            // f0 between the sweep points where the phase changes sign
            at = -1;
            for (int k = 0; k < POINTS - 1; k++)
                if (at < 0 && phase[k] > 0.0 && phase[k + 1] <= 0.0)
                    at = k;
            if (at < 0) begin
                $display("model: no phase zero between 100 Hz and 20 kHz at %0d units", counts[index]);
                $fatal(1);
            end
            bisect(PHASE, 0.0, 0, f[at], f[at + 1], f0);
            measure(f0, peak_db, phase_f0);
            edge_db = peak_db - 3.0103;

            // band edges, each between the sweep points that straddle it
            at = -1;
            for (int k = 0; k < POINTS - 1; k++)
                if (f[k + 1] <= f0 && gain[k] < edge_db && gain[k + 1] >= edge_db)
                    at = k;
            if (at < 0) begin
                $display("model: no lower band edge in the sweep at %0d units", counts[index]);
                $fatal(1);
            end
            bisect(GAIN, edge_db, 1, f[at], f[at + 1], low);

            at = -1;
            for (int k = POINTS - 2; k >= 0; k--)
                if (f[k] >= f0 && gain[k] >= edge_db && gain[k + 1] < edge_db)
                    at = k;
            if (at < 0) begin
                $display("model: no upper band edge in the sweep at %0d units", counts[index]);
                $fatal(1);
            end
            bisect(GAIN, edge_db, 0, f[at], f[at + 1], high);

            $display("figures units=%0d f0_hz=%0.3f peak_db=%0.4f flo_hz=%0.3f fhi_hz=%0.3f bw_hz=%0.3f",
                counts[index], f0, peak_db, low, high, high - low);
        end
        $finish;
    end

endmodule
