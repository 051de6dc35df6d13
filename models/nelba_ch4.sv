// =============================================================================
// nelba_ch4.sv : real-number model of the fourth-order channel
// =============================================================================

`timescale 1ns/1ps

module nelba_ch4 #(
    // One section's parameters, as the band-pass macro's model takes them.
    // Both sections are the same cells on the same lines, so they share one
    // fit and differ only in their noise seeds.

    // Transconductor, per unit, at one and at four selected units
    parameter real GM_1     = 217.71e-9,  // S
    parameter real GM_4     = 217.62e-9,  // S
    parameter real GO_1     = 0.7803e-9,  // S, differential output conductance
    parameter real GO_4     = 0.7583e-9,  // S
    parameter real GI_1     = 0.0620e-9,  // S, differential input conductance (the wells' junctions)
    parameter real GI_4     = 0.0396e-9,  // S
    parameter real K3       = -1.1175,    // 1/V^2, i = Gm (v + K3 v^3 + K5 v^5) (1 + KCI vc)
    parameter real K5       = 0.5739,     // 1/V^4
    parameter real KCI      = -0.7067,    // 1/V, Gm change with the input common mode vc (bulk drive)
    parameter real KCM2     = -0.7144,    // 1/V, a node's common mode moves by KCM2 v^2 + KCM4 v^4
    parameter real KCM4     = -3.8399,    // 1/V^3   with its differential voltage v
    parameter real NOISE_W  = 0.7942e-6,  // V/sqrt(Hz), white, input-referred, one transconductor at one unit
    parameter real NOISE_F  = 930.9,      // Hz, flicker corner of NOISE_W
    parameter int  SEED     = 1,

    // Differential capacitance of bp and lp, at one and four units
    parameter real C_BP_1   = 37.586e-12, // F
    parameter real C_BP_4   = 37.863e-12, // F
    parameter real C_LP_1   = 36.081e-12, // F
    parameter real C_LP_4   = 36.182e-12, // F

    // Common mode and power domain, from the wake bench at tt
    parameter real VCM      = 0.4996,     // V, output common mode
    parameter real T_RESET  = 9.6e-6,     // s, en rise to rst_n
    parameter real TAU_CM   = 3.5e-6,     // s, output common mode within 10 mV 13.8 us after en

    parameter real STEP     = 0.25e-6     // s, integration step
) (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic       en,
    input  logic       clk,
    input  logic [1:0] units,
    output logic       rdy
);

    logic pd, rst_n, hold, u2, u34;
    real  midp, midn, lp_first, lp_second;

    nelba_domain #(.T_RESET(T_RESET), .STEP(STEP)) domain (.*);

    // first section, driven by the pins
    nelba_section #(
        .GM_1    (GM_1),
        .GM_4    (GM_4),
        .GO_1    (GO_1),
        .GO_4    (GO_4),
        .GI_1    (GI_1),
        .GI_4    (GI_4),
        .K3      (K3),
        .K5      (K5),
        .KCI     (KCI),
        .KCM2    (KCM2),
        .KCM4    (KCM4),
        .NOISE_W (NOISE_W),
        .NOISE_F (NOISE_F),
        .SEED    (SEED),
        .C_BP_1  (C_BP_1),
        .C_BP_4  (C_BP_4),
        .C_LP_1  (C_LP_1),
        .C_LP_4  (C_LP_4),
        .VCM     (VCM),
        .TAU_CM  (TAU_CM),
        .STEP    (STEP)
    ) first (
        .inp  (inp),
        .inn  (inn),
        .outp (midp),
        .outn (midn),
        .lp   (lp_first),
        .pd   (pd),
        .hold (hold),
        .u2   (u2),
        .u34  (u34)
    );

    // second section, its input wells on the first section's outputs
    nelba_section #(
        .GM_1    (GM_1),
        .GM_4    (GM_4),
        .GO_1    (GO_1),
        .GO_4    (GO_4),
        .GI_1    (GI_1),
        .GI_4    (GI_4),
        .K3      (K3),
        .K5      (K5),
        .KCI     (KCI),
        .KCM2    (KCM2),
        .KCM4    (KCM4),
        .NOISE_W (NOISE_W),
        .NOISE_F (NOISE_F),
        .SEED    (SEED + 1),
        .C_BP_1  (C_BP_1),
        .C_BP_4  (C_BP_4),
        .C_LP_1  (C_LP_1),
        .C_LP_4  (C_LP_4),
        .VCM     (VCM),
        .TAU_CM  (TAU_CM),
        .STEP    (STEP)
    ) second (
        .inp  (midp),
        .inn  (midn),
        .outp (outp),
        .outn (outn),
        .lp   (lp_second),
        .pd   (pd),
        .hold (hold),
        .u2   (u2),
        .u34  (u34)
    );

endmodule
