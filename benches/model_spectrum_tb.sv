// =============================================================================
// model_spectrum_tb.sv : output noise record of the model at one unit
// =============================================================================

`timescale 1ns/1ps

module model_spectrum_tb;

    localparam realtime STEP     = 250ns;
    localparam realtime HALF_CLK = 15258.789ns;
    localparam int      DECIMATE = 32;        // 8 us a sample, 125 kHz
    localparam int      SEED     = 1;

    real        inp, inn;
    real        outp, outn, lp;
    logic       en = 0, clk = 0;
    logic [1:0] units = 2'd0;
    logic       rdy;

    nelba_bpf #(.SEED(SEED)) dut (.*);

    initial begin
        inp = dut.VCM;
        inn = dut.VCM;
    end

    always #(HALF_CLK) clk = !clk;

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------
    // Each sample is the mean of DECIMATE model steps of the differential
    // output. The boxcar is the anti-alias filter, and its droop is taken out
    // where the record is analysed.

    int  file;
    bit  recording = 0;
    real sum = 0.0;
    int  taken = 0;

    always #(STEP)
        if (recording) begin
            sum   = sum + (outp - outn);
            taken = taken + 1;
            if (taken == DECIMATE) begin
                $fwrite(file, "%.7e\n", sum / real'(DECIMATE));
                sum   = 0.0;
                taken = 0;
            end
        end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // The flicker sections start from zero, and the 1 Hz one needs about
    // 0.5 s to reach its level, so the record starts that long after rdy.

    initial begin
        string path;
        real   seconds, settle;
        if (!$value$plusargs("record=%s", path) || !$value$plusargs("seconds=%f", seconds)
                || !$value$plusargs("settle=%f", settle)) begin
            $display("model: +record, +seconds and +settle are needed");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model: cannot write %s", path);
            $fatal(1);
        end

        #(5us);
        en = 1;
        wait (rdy);
        #(settle * 1.0e9 * 1ns);
        recording = 1;
        #(seconds * 1.0e9 * 1ns);
        recording = 0;
        $fclose(file);
        $display("spectrum_sample_s = %.9e", STEP * 1.0e-9 * DECIMATE);
        $display("spectrum_step_s = %.9e", STEP * 1.0e-9);
        $display("spectrum_decimate = %0d", DECIMATE);
        $display("spectrum_seed = %0d", SEED);
        $finish;
    end

endmodule
