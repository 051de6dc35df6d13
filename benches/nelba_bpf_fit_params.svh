// =============================================================================
// nelba_bpf_fit_params.svh : a corner's fit as the model's parameters
// =============================================================================
// Include inside a testbench module after nelba_bpf_fit.svh, the fit file that
// the model bench writes for each corner, and instantiate the model as
//   nelba_bpf #(`NELBA_BPF_FIT) dut (...);
// NOISE_W and NOISE_F stay at their defaults unless the testbench sets them.

`define NELBA_BPF_FIT \
    .GM_1   (FIT_GM_1),   .GM_4   (FIT_GM_4), \
    .GO_1   (FIT_GO_1),   .GO_4   (FIT_GO_4), \
    .GI_1   (FIT_GI_1),   .GI_4   (FIT_GI_4), \
    .K3     (FIT_K3),     .K5     (FIT_K5), \
    .KCI    (FIT_KCI),    .KCM2   (FIT_KCM2),   .KCM4 (FIT_KCM4), \
    .C_BP_1 (FIT_C_BP_1), .C_BP_4 (FIT_C_BP_4), \
    .C_LP_1 (FIT_C_LP_1), .C_LP_4 (FIT_C_LP_4), \
    .VCM    (FIT_VCM)
