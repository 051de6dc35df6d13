// =============================================================================
// ctrl_tb.sv : self-checking bench of the logic inside the filter model
// =============================================================================

`timescale 1ns/1ps

module ctrl_tb;

    localparam real     PI       = 3.14159265358979;
    localparam real     VCM      = 0.4996;
    localparam real     T_RESET  = 11.0e-6;
    localparam realtime HALF_CLK = 15258.789ns;
    localparam realtime SAMPLE   = 250ns;

    real        inp = VCM, inn = VCM;
    real        outp, outn, lp;
    logic       en = 0, clk = 0;
    logic [1:0] units = 2'd0;
    logic       rdy;

    nelba_bpf #(.VCM(VCM), .T_RESET(T_RESET)) dut (.*);

    int failures = 0;

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    // -------------------------------------------------------------------------
    // Clock, stoppable at low level
    // -------------------------------------------------------------------------

    bit clk_run = 1;

    always #(HALF_CLK)
        if (clk_run || clk)
            clk = !clk;

    // -------------------------------------------------------------------------
    // Release monitor
    // -------------------------------------------------------------------------
    // rdy must rise exactly at the second clk rise after rst_n, and hold must
    // always be its complement.

    int rises = 0;

    always @(posedge clk)
        if (dut.rst_n)
            rises++;

    always @(negedge dut.rst_n)
        rises = 0;

    always @(posedge rdy)
        if (rises != 2)
            fail($sformatf("rdy rose at clk rise %0d after rst_n", rises));

    always @(rdy, dut.hold)
        #1ns if (dut.hold !== !rdy)
            fail($sformatf("hold=%b with rdy=%b", dut.hold, rdy));

    // -------------------------------------------------------------------------
    // Tone and demodulator
    // -------------------------------------------------------------------------

    real frequency = 0, amplitude = 0, in_acc = 0, quad_acc = 0;
    int  acc_count = 0;
    bit  integrating = 0;

    always #(SAMPLE) begin
        real t, tone;
        t    = $realtime * 1.0e-9;
        tone = amplitude * $sin(2.0 * PI * frequency * t);
        inp  = VCM + 0.5 * tone;
        inn  = VCM - 0.5 * tone;
        if (integrating) begin
            in_acc   = in_acc   + (outp - outn) * $sin(2.0 * PI * frequency * t);
            quad_acc = quad_acc + (outp - outn) * $cos(2.0 * PI * frequency * t);
            acc_count++;
        end
    end

    task automatic measure(input real f, output real phase, output real gain);
        realtime period;
        frequency = f;
        amplitude = 0.01;
        period    = 1.0e9 / f * 1ns;
        #(period * $ceil(12.0e-3 * f));
        in_acc      = 0;
        quad_acc    = 0;
        acc_count   = 0;
        integrating = 1;
        #(period * 4);
        integrating = 0;
        phase = 180.0 / PI * $atan2(quad_acc, in_acc);
        gain  = 2.0 * $sqrt(in_acc * in_acc + quad_acc * quad_acc) / real'(acc_count) / amplitude;
    endtask

    // Centre frequency by bisection of the phase zero between 250 Hz and 16 kHz
    task automatic find_f0(output real f0);
        real low = 250.0, high = 16000.0, phase, gain;
        repeat (16) begin
            f0 = $sqrt(low * high);
            measure(f0, phase, gain);
            if (phase > 0.0)
                low = f0;
            else
                high = f0;
        end
        f0 = $sqrt(low * high);
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic expect_units(input int count);
        int seen;
        seen = 1 + int'(dut.u2) + 2 * int'(dut.u34);
        if (seen != count)
            fail($sformatf("units=%0d selects %0d units, not %0d", units, seen, count));
    endtask

    task automatic expect_down();
        if (rdy !== 1'b0 || dut.hold !== 1'b1 || dut.u2 !== 1'b0 || dut.u34 !== 1'b0)
            fail($sformatf("not held down: rdy=%b hold=%b u2=%b u34=%b", rdy, dut.hold,
                           dut.u2, dut.u34));
        if (outp != 0.0 || outn != 0.0)
            fail($sformatf("outputs not at vss in power-down: %0.4f %0.4f", outp, outn));
    endtask

    // en rises 1 us after a clk rise, so rdy must follow within T_RESET and
    // two clk periods.
    task automatic wake(input string what);
        realtime start;
        @(posedge clk);
        #(1us);
        en    = 1;
        start = $realtime;
        while (!rdy && $realtime - start < 200us)
            #(1us);
        if (!rdy)
            fail($sformatf("%s: no rdy 200 us after en", what));
        else if ($realtime - start > T_RESET * 1.0e9 * 1ns + 4 * HALF_CLK + 1us)
            fail($sformatf("%s: rdy %0.1f us after en", what, ($realtime - start) / 1000.0));
    endtask

    // Hold keeps the differential output at zero whatever the input.
    bit hold_leak_seen = 0;

    always #(SAMPLE)
        if (en && !rdy && outp != outn && !hold_leak_seen) begin
            hold_leak_seen = 1;
            fail($sformatf("differential output %0.6f V during hold", outp - outn));
        end

    initial begin
        automatic real        f0 [4];
        automatic real        phase, gain;
        automatic int         counts [4] = '{1, 2, 4, 3};
        automatic logic [1:0] codes [4]  = '{2'd0, 2'd1, 2'd2, 2'd3};
        automatic logic [1:0] changes [8] = '{2'd3, 2'd0, 2'd3, 2'd1, 2'd3, 2'd2, 2'd3, 2'd0};

        // en low, clock running, every code
        for (int code = 0; code < 4; code++) begin
            units = code[1:0];
            #(100us);
            expect_down();
        end

        // en high and release, with a tone on that must not pass during hold
        units     = 2'd0;
        frequency = 1000.0;
        amplitude = 0.2;
        wake("first wake-up");
        if (rises != 2)
            fail($sformatf("released at clk rise %0d", rises));
        if (magnitude(0.5 * (outp + outn) - VCM) > 0.01)
            fail($sformatf("output common mode %0.4f V at rdy", 0.5 * (outp + outn)));

        // every unit code while running
        for (int code = 0; code < 4; code++) begin
            units = code[1:0];
            #(1us);
            expect_units(counts[code]);
            if (!rdy)
                fail("rdy fell at a unit change");
        end

        // changes to and from three units while running
        foreach (changes[k]) begin
            units = changes[k];
            #(1us);
            expect_units(counts[changes[k]]);
            if (!rdy || dut.hold)
                fail($sformatf("rdy or hold changed at the change to units=%0d", changes[k]));
        end

        // clk stopped after the release holds rdy and hold
        clk_run = 0;
        #(200us);
        if (!rdy || dut.hold)
            fail("clk stopped: rdy or hold changed");
        clk_run = 1;

        // en low, then an en pulse shorter than the reset delay
        en = 0;
        #(1us);
        expect_down();
        #(100us);
        en = 1;
        #(T_RESET * 0.5e9 * 1ns);
        en = 0;
        repeat (4) @(posedge clk);
        if (dut.rst_n || rdy)
            fail("a short en pulse released the logic");
        expect_down();

        // clk stopped across the release, then restarted
        #(50us);
        @(negedge clk);
        clk_run = 0;
        en = 1;
        #(100us);
        if (rdy)
            fail("rdy rose with clk stopped");
        if (!dut.rst_n)
            fail("rst_n not released with clk stopped");
        clk_run = 1;
        repeat (2) @(posedge clk);
        #(1us);
        if (!rdy)
            fail("no rdy two clk rises after restart");

        // response follows the unit count
        for (int k = 0; k < 4; k++) begin
            units = codes[k];
            find_f0(f0[k]);
            $display("f0 at %0d unit(s): %0.1f Hz", counts[k], f0[k]);
        end
        if (f0[0] < 750.0 || f0[0] > 1250.0)
            fail($sformatf("f0 at one unit %0.1f Hz", f0[0]));
        if (f0[1] / f0[0] < 1.7 || f0[1] / f0[0] > 2.3)
            fail($sformatf("f0 ratio two to one unit %0.3f", f0[1] / f0[0]));
        if (f0[2] / f0[0] < 3.4 || f0[2] / f0[0] > 4.6)
            fail($sformatf("f0 ratio four to one unit %0.3f", f0[2] / f0[0]));
        if (f0[3] / f0[0] < 2.55 || f0[3] / f0[0] > 3.45)
            fail($sformatf("f0 ratio three to one unit %0.3f", f0[3] / f0[0]));

        // unity gain at f0 at four units
        units = 2'd2;
        measure(f0[2], phase, gain);
        if (magnitude(20.0 * $log10(gain)) > 1.0)
            fail($sformatf("gain at f0, four units, %0.2f dB", 20.0 * $log10(gain)));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
