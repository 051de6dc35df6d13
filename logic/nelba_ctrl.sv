// =============================================================================
// nelba_ctrl.sv : enable synchroniser and unit decode
// =============================================================================

module nelba_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] units,
    output logic       hold,
    output logic       u2,
    output logic       u34,
    output logic       rdy
);

    logic [1:0] sync;

    // Unit decode
    // Codes 0 to 3 select one, two, four and three units (1, 3 and 4).
    assign u2  = units[0] ^ units[1];
    assign u34 = units[1];

    // Enable synchroniser
    // The first stage samples a constant, so only it can see the reset release
    // close to a clock edge. The second stage has a whole clk period to settle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign rdy  = sync[1];
    assign hold = !sync[1];

endmodule
