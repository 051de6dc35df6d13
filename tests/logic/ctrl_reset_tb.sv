// =============================================================================
// ctrl_reset_tb.sv : unknown-output test of nelba_ctrl after reset
// =============================================================================

`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam realtime HALF = 15258.789ns;

    logic       clk = 0;
    logic       en;
    logic [1:0] units;
    logic       clk_run = 1;
    logic       checking = 0;
    wire        pd, hold, u2, u34, rdy;

    logic [4:0] unknown = '0;
    int         samples = 0;

    nelba_ctrl dut (.*);

    always begin
        #(HALF);
        if (clk_run)
            clk = ~clk;
    end

    // Output sampling
    task automatic sample();
        logic [4:0] outputs = {pd, hold, u2, u34, rdy};
        samples++;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1;
                $display("unknown output at %0.3f us: pd=%b hold=%b u2=%b u34=%b rdy=%b",
                         $realtime / 1000.0, pd, hold, u2, u34, rdy);
            end
    endtask

    always #500ns
        if (checking)
            sample();

    always @(pd, hold, u2, u34, rdy)
        if (checking)
            #1ns sample();

    // Stimulus
    // en starts unknown and falls, as the power-on reset drives it while
    // vdd ramps. The RTL flip-flops reset on that edge.
    initial begin
        units = 2'bxx;
        #20ns;
        en = 0;
        units = 0;
        #10ns;
        checking = 1;

        for (int code = 0; code < 4; code++) begin
            units = code;
            #(3 * HALF);
        end

        @(posedge clk);
        #2us;
        clk_run = 0;
        #(4 * HALF);
        clk_run = 1;
        @(negedge clk);
        #2us;
        clk_run = 0;
        #(4 * HALF);
        clk_run = 1;

        // wake-up, run and power-down again
        @(negedge clk);
        #3us;
        en = 1;
        repeat (3) @(posedge clk);
        for (int code = 3; code >= 0; code--) begin
            units = code;
            #(HALF / 2);
        end
        en = 0;
        #(6 * HALF);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
