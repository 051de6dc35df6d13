// =============================================================================
// ctrl_reset_tb.sv : unknown-output test of nelba_ctrl after reset
// =============================================================================

`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam realtime HALF = 15258.789ns;

    logic       clk = 0;
    logic       rst_n;
    logic [1:0] units;
    logic       clk_run = 1;
    logic       checking = 0;
    wire        hold, u2, u34, rdy;

    logic [3:0] unknown = '0;
    int         samples = 0;
    int         rises = 0;
    int         errors = 0;

    nelba_ctrl dut (.*);

    always begin
        #(HALF);
        if (clk_run)
            clk = ~clk;
    end

    // Output sampling
    task automatic sample();
        logic [3:0] outputs = {hold, u2, u34, rdy};
        samples++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1;
                $display("unknown output at %0.3f us: hold=%b u2=%b u34=%b rdy=%b",
                         $realtime / 1000.0, hold, u2, u34, rdy);
            end
    endtask

    always #500ns
        if (checking)
            sample();

    always @(hold, u2, u34, rdy)
        if (checking)
            #1ns sample();

    // Release check
    // rdy must rise at the second clk rise after rst_n and not before.
    always @(posedge clk)
        if (rst_n === 1'b1)
            rises++;

    always @(posedge rdy)
        if (checking && rises != 2) begin
            errors++;
            $display("rdy rose at clk rise %0d after rst_n, at %0.3f us", rises,
                     $realtime / 1000.0);
        end

    always @(negedge rst_n)
        rises = 0;

    // Decode check
    always #700ns
        if (checking && !$isunknown(units) && (u2 !== (units[0] ^ units[1]) || u34 !== units[1])) begin
            errors++;
            $display("units=%0d decoded as u2=%b u34=%b", units, u2, u34);
        end

    // Stimulus
    // rst_n starts unknown and falls, as the power switch holds it low while
    // vddl settles. The RTL flip-flops reset on that edge.
    initial begin
        units = 2'bxx;
        #20ns;
        rst_n = 0;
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

        // release, run, and a unit change while running
        @(negedge clk);
        #3us;
        rst_n = 1;
        repeat (3) @(posedge clk);
        for (int code = 3; code >= 0; code--) begin
            units = code;
            #(HALF / 2);
        end

        // reset again, then a release just after a clk rise with clk stopped
        rst_n = 0;
        #(6 * HALF);
        @(posedge clk);
        #1us;
        rst_n = 1;
        clk_run = 0;
        #(6 * HALF);
        clk_run = 1;
        repeat (3) @(posedge clk);
        rst_n = 0;
        #(2 * HALF);

        $display("samples = %0d", samples);
        $display("sequence_errors = %0d", errors);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $fatal(1, "outputs unknown after reset");
        if (errors != 0)
            $fatal(1, "release or decode wrong");
        $finish;
    end

endmodule
