// =============================================================================
// nelba_bpf.sv : real-number model of the Nelba band-pass macro
// =============================================================================

`timescale 1ns/1ps

module nelba_bpf #(
    // Defaults are the fit of the model bench at tt, 1.0 V, 27 C, on the
    // extracted transconductor, bias block and capacitor. The bench writes
    // each corner's set.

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
    output real        lp,
    input  logic       en,
    input  logic       clk,
    input  logic [1:0] units,
    output logic       rdy
);

    logic pd, rst_n, hold, u2, u34;

    nelba_domain #(.T_RESET(T_RESET), .STEP(STEP)) domain (.*);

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
    ) section (
        .inp  (inp),
        .inn  (inn),
        .outp (outp),
        .outn (outn),
        .lp   (lp),
        .pd   (pd),
        .hold (hold),
        .u2   (u2),
        .u34  (u34)
    );

endmodule

// =============================================================================
// Power domain and logic
// =============================================================================
// pd follows en at once. rst_n rises T_RESET after en, and until then the
// isolation holds hold high and u2, u34 and rdy low.

module nelba_domain #(
    parameter real T_RESET = 9.6e-6,
    parameter real STEP    = 0.25e-6
) (
    input  logic       en,
    input  logic       clk,
    input  logic [1:0] units,
    output logic       pd,
    output logic       rst_n,
    output logic       hold,
    output logic       u2,
    output logic       u34,
    output logic       rdy
);

    localparam real STEP_NS = STEP * 1.0e9;

    logic logic_hold, logic_u2, logic_u34, logic_rdy;
    logic delayed = 1'b0;
    real  elapsed = 0.0;

    assign pd    = !en;
    assign rst_n = en && delayed;

    always #(STEP_NS)
        if (!en) begin
            delayed = 1'b0;
            elapsed = 0.0;
        end else if (!delayed) begin
            elapsed = elapsed + STEP;
            delayed = elapsed >= T_RESET;
        end

    nelba_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .units (units),
        .hold  (logic_hold),
        .u2    (logic_u2),
        .u34   (logic_u34),
        .rdy   (logic_rdy)
    );

    assign hold = logic_hold || !rst_n;
    assign u2   = logic_u2 && rst_n;
    assign u34  = logic_u34 && rst_n;
    assign rdy  = logic_rdy && rst_n;

endmodule

// =============================================================================
// One band-pass section
// =============================================================================
// Every parameter is the macro's, passed down by the level above.

module nelba_section #(
    parameter real GM_1     = 0.0,
    parameter real GM_4     = 0.0,
    parameter real GO_1     = 0.0,
    parameter real GO_4     = 0.0,
    parameter real GI_1     = 0.0,
    parameter real GI_4     = 0.0,
    parameter real K3       = 0.0,
    parameter real K5       = 0.0,
    parameter real KCI      = 0.0,
    parameter real KCM2     = 0.0,
    parameter real KCM4     = 0.0,
    parameter real NOISE_W  = 0.0,
    parameter real NOISE_F  = 0.0,
    parameter int  SEED     = 1,
    parameter real C_BP_1   = 0.0,
    parameter real C_BP_4   = 0.0,
    parameter real C_LP_1   = 0.0,
    parameter real C_LP_4   = 0.0,
    parameter real VCM      = 0.0,
    parameter real TAU_CM   = 0.0,
    parameter real STEP     = 0.0
) (
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output real  lp,
    input  logic pd,
    input  logic hold,
    input  logic u2,
    input  logic u34
);

    localparam real STEP_NS = STEP * 1.0e9;
    localparam real PI      = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Transconductor
    // -------------------------------------------------------------------------
    // Per-unit figures move linearly with the unit count between the fitted
    // one- and four-unit points, because the shared bias lines carry the load
    // of every selected unit.

    function automatic real per_unit(real at_1, real at_4, int count);
        return at_1 + (at_4 - at_1) * real'(count - 1) / 3.0;
    endfunction

    int  count;
    real gm, go, gi, c_bp, c_lp;
    real vbp = 0, vlp = 0, vcm_out = 0;

    always_comb begin
        count = 1 + int'(u2) + 2 * int'(u34);
        gm    = real'(count) * per_unit(GM_1, GM_4, count);
        go    = real'(count) * per_unit(GO_1, GO_4, count);
        gi    = real'(count) * per_unit(GI_1, GI_4, count);
        c_bp  = per_unit(C_BP_1, C_BP_4, count);
        c_lp  = per_unit(C_LP_1, C_LP_4, count);
    end

    // Differential output current of one transconductor over Gm, for a
    // differential input v whose common mode sits vc from VCM. A bulk-driven
    // pair's Gm falls as its wells rise.
    function automatic real transfer(real v, real vc);
        return (v + K3 * v * v * v + K5 * v * v * v * v * v) * (1.0 + KCI * vc);
    endfunction

    // Common mode of bp or lp from VCM, against the node's differential
    // voltage v. The common-mode loop holds the nodes against currents that
    // rise with the square of the swing, and its hold weakens as the swing
    // saturates its sense pairs, so the common mode falls at twice the signal
    // frequency.
    function automatic real common_mode(real v);
        return vcm_out - VCM + KCM2 * v * v + KCM4 * v * v * v * v;
    endfunction

    // -------------------------------------------------------------------------
    // Input-referred noise
    // -------------------------------------------------------------------------
    // White noise of density NOISE_W sampled every STEP, plus flicker noise
    // from first-order sections with poles a decade apart from 1 Hz to
    // 10 kHz, which together fall as 1/f and equal the white level at
    // NOISE_F. Each transconductor has its own source, and the density falls
    // as 1/sqrt(count) because parallel units add their noise power.

    localparam int SECTIONS = 5;

    longint unsigned state = 64'h9e37_79b9_7f4a_7c15 ^ longint'(SEED);
    real flicker [4][SECTIONS];
    real decay [SECTIONS];
    real noise [4] = '{0.0, 0.0, 0.0, 0.0};

    initial
        for (int s = 0; s < SECTIONS; s++) begin
            decay[s] = $exp(-2.0 * PI * (10.0 ** real'(s)) * STEP);
            for (int k = 0; k < 4; k++)
                flicker[k][s] = 0.0;
        end

    // xorshift64*, so that a seed gives the same record in every simulator
    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * PI * uniform();
        return radius * $cos(angle);
    endfunction

    // Each section carries ln(10) density^2 NOISE_F of power whatever its
    // pole, which sums to density^2 NOISE_F / f between the poles.
    task automatic update_noise();
        real density;
        density = NOISE_W / $sqrt(real'(count));
        for (int k = 0; k < 4; k++) begin
            noise[k] = density / $sqrt(2.0 * STEP) * gauss();
            for (int s = 0; s < SECTIONS; s++) begin
                flicker[k][s] = decay[s] * flicker[k][s]
                              + density * $sqrt(NOISE_F * $ln(10.0) * (1.0 - decay[s] * decay[s]))
                                * gauss();
                noise[k] = noise[k] + flicker[k][s];
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------
    //   C_BP dVbp/dt = Gm (Vin - Vbp - Vlp) - (3 Go + 2 Gi) Vbp
    //   C_LP dVlp/dt = Gm Vbp - (Go + Gi) Vlp
    // The input, damping and feedback transconductors drive bp, the second
    // integrator drives lp. The inputs of the damping transconductor and the
    // second integrator load bp, and the feedback transconductor's loads lp. Each Gm term is the transfer of its input, at the
    // common mode of the node that drives it: the pins' for the input
    // transconductor, bp's for the damping one and the second integrator,
    // lp's for the feedback one. Hold shorts both capacitors.

    function automatic real dvbp(real vin, real vin_cm, real bp, real lowpass);
        return (gm * (transfer(vin + noise[0], vin_cm) - transfer(bp + noise[1], common_mode(bp))
                      - transfer(lowpass + noise[2], common_mode(lowpass)))
                - (3.0 * go + 2.0 * gi) * bp) / c_bp;
    endfunction

    function automatic real dvlp(real bp, real lowpass);
        return (gm * transfer(bp + noise[3], common_mode(bp)) - (go + gi) * lowpass) / c_lp;
    endfunction

    always #(STEP_NS) begin
        real vin, vin_cm, k1b, k1l, k2b, k2l, k3b, k3l, k4b, k4l;
        vin    = inp - inn;
        vin_cm = 0.5 * (inp + inn) - VCM;

        if (pd) begin
            vbp     = 0.0;
            vlp     = 0.0;
            vcm_out = 0.0;
        end else begin
            if (NOISE_W > 0.0)
                update_noise();

            if (hold) begin
                vbp = 0.0;
                vlp = 0.0;
            end else begin
                k1b = dvbp(vin, vin_cm, vbp, vlp);
                k1l = dvlp(vbp, vlp);
                k2b = dvbp(vin, vin_cm, vbp + 0.5 * STEP * k1b, vlp + 0.5 * STEP * k1l);
                k2l = dvlp(vbp + 0.5 * STEP * k1b, vlp + 0.5 * STEP * k1l);
                k3b = dvbp(vin, vin_cm, vbp + 0.5 * STEP * k2b, vlp + 0.5 * STEP * k2l);
                k3l = dvlp(vbp + 0.5 * STEP * k2b, vlp + 0.5 * STEP * k2l);
                k4b = dvbp(vin, vin_cm, vbp + STEP * k3b, vlp + STEP * k3l);
                k4l = dvlp(vbp + STEP * k3b, vlp + STEP * k3l);
                vbp = vbp + STEP / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
                vlp = vlp + STEP / 6.0 * (k1l + 2.0 * k2l + 2.0 * k3l + k4l);
            end

            // Common mode settles from vss after en as the bias starts.
            vcm_out = VCM + (vcm_out - VCM) * $exp(-STEP / TAU_CM);
        end

        outp = VCM + common_mode(vbp) + 0.5 * vbp;
        outn = VCM + common_mode(vbp) - 0.5 * vbp;
        lp   = vlp;
    end

endmodule
