// =============================================================================
// nelba_ctrl.sv : enable synchroniser, clock gate and unit decode
// =============================================================================

module nelba_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] units,
    output logic       pd,
    output logic       hold,
    output logic       u2,
    output logic       u34,
    output logic       rdy
);

    logic       gated_clk;
    logic [1:0] sync;

    // Power-down and unit decode
    assign pd  = !en;
    assign u2  = units[0] | units[1];
    assign u34 = units[1];

    // Clock gate
    // The kit's integrated gate is instantiated because the Liberty marks it
    // dont_use, so a mapper never picks it, and a latch and AND built from
    // separate cells would have no characterised enable setup.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (en)
    );

    // Enable synchroniser
    // The first stage samples a constant, so only it can see a reset release
    // close to a clock edge. The second stage has a whole clk period to settle.
    always_ff @(posedge gated_clk or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign rdy  = sync[1];
    assign hold = !sync[1];

endmodule

`ifndef SYNTHESIS

// -----------------------------------------------------------------------------
// Clock gate model for RTL simulation
// -----------------------------------------------------------------------------
// Synthesis and gate-level simulation use the kit's own cell.

// verilator lint_off DECLFILENAME
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
// verilator lint_on DECLFILENAME

`endif
