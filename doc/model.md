# Nelba real-number model

## 1. Design

models/nelba_bpf.sv is a SystemVerilog real-number model of the whole macro for chip simulation. Its analog part is the two-integrator loop of the filter core, written as the core's node equations,

    C_BP dVbp/dt = Gm (f(Vin, Vcin) - f(Vbp, Vcbp) - f(Vlp, Vclp)) - (3 Go + 2 Gi) Vbp
    C_LP dVlp/dt = Gm f(Vbp, Vcbp) - (Go + Gi) Vlp

where Vin, Vbp and Vlp are differential voltages, f(v, vc) = (v + K3 v^3 + K5 v^5) (1 + KCI vc) is the transfer of one transconductor normalised to its small-signal Gm, for a differential input v whose common mode sits vc from VCM, Go is one transconductor's differential output conductance and Gi its differential input conductance, which the wells' junctions draw. bp carries the outputs of the input, damping and feedback transconductors and the inputs of the damping transconductor and the second integrator, so its loss is 3 Go + 2 Gi, and lp carries one output and the feedback transconductor's input, so its loss is Go + Gi. C_BP and C_LP are the whole differential capacitance of each node: the integrating capacitor, its wire loads, the next stage's load (bp only), and the output and input capacitance of the transconductors that sit on the node. With n units selected, Gm, Go and Gi are n times the per-unit figure, which moves linearly with n between the fitted one- and four-unit points. The loop is integrated by fourth-order Runge-Kutta with a fixed step of 0.25 us, which is 1/1000 of a period at 4 kHz.

The common mode of each node follows its differential voltage,

    Vcbp = Vcm - VCM + KCM2 Vbp^2 + KCM4 Vbp^4
    Vclp = Vcm - VCM + KCM2 Vlp^2 + KCM4 Vlp^4

and Vcin is the common mode of the pins less VCM. Each transconductor sees the common mode of the node that drives it: the input transconductor the pins', the damping transconductor and the second integrator bp's, and the feedback transconductor lp's. These terms carry the macro's distortion. A bulk-driven pair's Gm falls as its wells rise (KCI is about -0.7 /V), and each node's common mode falls with the square of its swing (KCM2 and KCM4), because the common-mode current into the outputs rises with the swing while the common-mode loop holds the outputs less firmly as the swing grows. The Gm of every transconductor but the input one is thus modulated at twice the signal frequency, which makes a third harmonic that does not cancel at bp. Without these terms the third-order terms of f largely cancel at bp, and an earlier form of the model gave -89.9 dB of THD at 200 mVpp against the transistors' -67.5 dB (doc/failures.md, entry 22). The common mode is taken as settled at every step, which holds while the common-mode loop is much faster than twice the signal frequency: in the thd_nodes run at tt (doc/records.md, section 5) the transistors' common mode lags -bp^2 by 3.5 degrees at 2 kHz.

The outputs are outp = VCM + Vcbp + Vbp/2 and outn = VCM + Vcbp - Vbp/2. The output common mode Vcm rises from 0 V towards VCM after en with the time constant TAU_CM, and returns to 0 V at once in power-down, where the core's clamps hold every node at vss.

The logic is the RTL itself (logic/nelba_ctrl.sv), instantiated inside the model, so the model's clk, units and rdy behave as the logic's routed netlist, which is written from the same RTL. The power block is modelled by its function. pd follows en at once, rst_n rises T_RESET after en, and while rst_n is low hold is forced to 1 and u2, u34 and rdy to 0. hold shorts both integrators, so the differential output stays at zero until rdy rises.

Each transconductor has its own input-referred noise source when NOISE_W is not zero: white noise of density NOISE_W/sqrt(n) plus flicker noise from five first-order sections with poles a decade apart from 1 Hz to 10 kHz, scaled so that the sum is NOISE_W^2 NOISE_F / f. The generator is an xorshift64* sequence started from SEED, so a record is the same in every simulator.

## 2. Ports

The ports are listed in the following table.

| Port | Type | Function |
|---|---|---|
| inp, inn | input real | input voltages (V) |
| outp, outn | output real | band-pass output voltages (V) |
| lp | output real | differential low-pass state (V), an internal node of the macro, for observation |
| en | input logic | enable, power-down when low |
| clk | input logic | 32.768 kHz clock |
| units[1:0] | input logic | unit count code, 0 for one unit, 1 for two, 2 for four, 3 for three (units 1, 3 and 4) |
| rdy | output logic | 1 once the integrators are released |

## 3. Parameters

The parameters come from block runs of the model bench (section 4) at the same corner. The following table gives them from `signoff sim signoff/nelba.toml model --corner tt,slow,fast --samples 0` on this release, with the transconductor and the bias block simulated from their extracted layouts and the capacitors from the kit's cap_cmim model at each corner. The model's defaults are the tt column.

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| GM_1 (nS) | Gm of one unit, one unit selected | 217.71 | 199.88 | 250.60 |
| GM_4 (nS) | Gm of one unit, four units selected | 217.62 | 199.84 | 250.30 |
| GO_1 (nS) | differential output conductance, one unit | 0.780 | 0.868 | 0.972 |
| GO_4 (nS) | the same a unit, four units selected | 0.758 | 0.854 | 0.897 |
| GI_1 (nS) | differential input conductance, one unit | 0.062 | 0.0034 | 4.709 |
| GI_4 (nS) | the same a unit, four units selected | 0.040 | 0.0015 | 2.655 |
| K3 (1/V^2) | third-order term of f | -1.117 | -1.176 | -1.136 |
| K5 (1/V^4) | fifth-order term of f | 0.574 | 0.678 | -0.078 |
| KCI (1/V) | Gm change with the input common mode | -0.707 | -0.593 | -0.787 |
| KCM2 (1/V) | common-mode fall with the swing squared | -0.714 | -0.761 | -0.542 |
| KCM4 (1/V^3) | common-mode fall with the swing to the fourth | -3.84 | -3.82 | -4.14 |
| NOISE_W (nV/sqrt(Hz)) | white input-referred noise, one transconductor | 794 | 814 | 752 |
| NOISE_F (Hz) | flicker corner of NOISE_W | 931 | 974 | 879 |
| C_BP_1 (pF) | bp capacitance, one unit | 37.59 | 41.11 | 34.10 |
| C_LP_1 (pF) | lp capacitance, one unit | 36.08 | 39.58 | 32.60 |
| VCM (V) | output common mode | 0.4996 | 0.4496 | 0.5499 |
| T_RESET (us) | en to rst_n | 9.6 | | |
| TAU_CM (us) | output common-mode time constant after en | 3.5 | | |

T_RESET and TAU_CM are not fitted. They are set from the wake bench at tt in the clean-clone CI run of this release (reset delay 9.58 us, output common mode within 10 mV 13.8 us after en at four units), so that the model's wake-up takes the same time at tt. The slow and fast runs give a reset delay of 16.5 and 7.7 us and a wake-up at four units of 28.7 and 12.5 us.

The capacitances are read from the core's schematic: the cap_cmim units of nelba_cint, simulated at the corner, and the 50 fF wire estimates of nelba_bpf. The drawn capacitor adds 77 fF of wiring across its ports and 144 fF from each plate to vss (doc/layout.md, section 5), which the transistor benches carry and the model does not, so the model's f0 sits 0.1 to 0.5 % above theirs.

## 4. Fit

The model bench (scripts/model_fit.tcl, with its procedures in scripts/model_lib.tcl) runs once at every corner. It reads the sizes and the count of the integrating capacitors and the wire loads from spice/nelba_bpf.spice, and the load capacitor from benches/bench.inc, and then runs benches/model_block.sp twice, with one and with four units, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST. That deck holds one transconductor on the bias block with its outputs held at vcm, or at set offsets from it, through ammeters, and one cap_cmim of each size, and it prints the following.

| Figure | Analysis |
|---|---|
| capacitance of one integrating and one load unit | AC at 1 kHz |
| Gm and the differential input capacitance | AC at 1 kHz, differential input |
| Go and the differential output capacitance | AC at 1 kHz, 1 V differential on the held outputs |
| output current noise at 10 Hz and 10 kHz | .noise, input-referred by Gm |
| output current against differential input, -250 to 250 mV in 25 mV steps | operating points |
| one unit only: differential output current over each input side from -125 to 75 mV about vcm, at held outputs of -200 to 200 mV differential and -60, -20 and 20 mV common mode | DC sweeps, 1215 points |
| one unit only: common-mode current into the outputs over common-mode offsets from -120 to 40 mV, at held differential outputs from 0 to 250 mV | DC sweeps, 187 points |

K3 and K5 come from a least-squares fit of a1 v + a3 v^3 + a5 v^5 to the odd part of the one-unit transfer curve, so that offsets and even terms drop out. KCI comes from a least-squares fit of i = a1 p(vd) (1 + KCI c + KCO oc + KOD od^2) - G od to the first grid, with p(vd) the fitted odd transfer over a1, c and oc the input and output common-mode offsets and od the differential output, and with an offset and the common-mode to differential terms of mismatch fitted alongside and dropped. KCO (Gm change with the output common mode) and KOD (with the output swing squared) come out at -0.004 to -0.013 /V and -0.016 to -0.034 /V^2 at the three corners, and the model leaves them out; the bench prints them as model_kco_per_v and model_kod_per_v2. From the second grid the script finds, at each differential output, the common-mode offset at which the common-mode current is zero, which is where a node settles, and fits KCM2 od^2 + KCM4 od^4 to its shift from the zero-swing offset. A curve that does not rise with the common mode, or has no zero in the range, fails the fit. Gi is the real part of the differential input admittance in the AC run, as the input capacitance is its imaginary part. NOISE_W and NOISE_F come from the two noise densities through density^2 = NOISE_W^2 (1 + NOISE_F / f). The script writes the parameters into nelba_bpf_fit.svh in the run folder, builds the model with benches/model_f0_tb.sv in Verilator, and finds the model's f0 at one unit as the phase zero of the response to a 10 mV tone, by bisection over two octaves. It then runs the ac bench's own deck on the same netlist for the transistor f0, and prints both and their difference. Every printed figure of the fit is named model_* and comes from the model, and transistor_f0_hz comes from the transistors.

## 5. Agreement

The following table gives the centre frequency at one unit from the model bench in the clean-clone CI run of this release; the parameters of section 3 come from the same bench in a run of `signoff sim` on the same design, and agree with it to the digits shown.

| Corner | Model f0 (Hz) | Transistor f0 (Hz) | f0_error_pct | Limit |
|---|---|---|---|---|
| tt, 1.0 V, 27 C | 940.32 | 937.56 | 0.295 | at most 5 |
| slow, ss, 0.9 V, 0 C | 788.92 | 784.76 | 0.530 | at most 5 |
| fast, ff, 1.1 V, 70 C | 1192.0 | 1193.6 | 0.129 | at most 5 |

A plain Gm/(2 pi CF) with the integrating capacitor alone would read 981 Hz at tt, 4.6 % high. The transconductors' own input and output capacitance adds about 2.3 pF to bp and the load 0.5 pF, which brings the model within 0.3 % of the transistors; the rest is the drawn capacitor's plate capacitance (section 3).

The records of doc/records.md were made on the first release, with its defaults, and have not been run again on this release. There the model bench's f0 at tt was 0.1 % below the 929.97 Hz of the response record, because the two testbenches find the phase zero differently: model_f0_tb samples its tone and the output in the same 0.25 us step as the model, which delays the input by up to one step (0.08 degrees at 930 Hz, 0.07 % of f0).

The records of doc/records.md (distortion against amplitude, responses at one, two and four units, and a long noise spectrum) run on this model, and each is compared with one transistor run there. The distortion is also compared at every corner, with each corner's fit, against the thd bench at 200 mVpp, 1 kHz and one unit (`make records-corners`). The following table gives that comparison.

| Corner | Model THD (dB) | Transistor THD (dB) | Difference (dB) | Model gain (dB) | Transistor gain (dB) |
|---|---|---|---|---|---|
| tt | -66.76 | -67.52 | +0.76 | -0.268 | -0.265 |
| slow | -61.64 | -61.10 | -0.54 | -1.221 | -1.221 |
| fast | -54.53 | -53.94 | -0.59 | -1.143 | -1.165 |

## 6. Use in chip simulation

The model needs a simulator with real ports and timing controls: Verilator 5 with --timing, or an event-driven simulator. Its timescale is 1 ns / 1 ps. A corner's parameters are taken from the fit file that the model bench writes (nelba_bpf_fit.svh in build/signoff/nelba/spec/model/CORNER/ after a sign-off run) and passed as parameters through the macro NELBA_BPF_FIT of benches/nelba_bpf_fit_params.svh, as benches/model_f0_tb.sv does. The inputs are sampled at every step, so a driving model should change them no faster than about 1 us.

The model leaves out the following, which the transistor benches cover: the dependence on the supply voltage other than through the fitted corner, the input common-mode range and the input wells' limits, the current that the pins' wells draw from the driver (Gi and the input capacitance load only bp and lp in the model), even-order distortion and offset from mismatch, the supply current, the bias lines' disturbance at a unit change, the common-mode loop's own dynamics, and any behaviour with en high while vdd ramps. The large-signal terms are fitted at one unit and used at every count. Inputs beyond 200 mV peak differential at a transconductor's input are extrapolated by the fitted polynomial, which was fitted to 250 mV, and swings beyond 250 mV by the common-mode polynomial.

## 7. Fourth-order channel

models/nelba_bpf.sv holds the macro as three modules: nelba_bpf, the macro with its pins and parameters; nelba_domain, the power domain with the logic's RTL inside; and nelba_section, one band-pass section with its transconductors, capacitors, noise and common mode. models/nelba_ch4.sv builds the fourth-order channel from one nelba_domain and two nelba_section instances in cascade, the second section's inputs on the first section's outputs. It has the macro's pins without lp, and the macro's parameters, which both sections share because they are the same cells on the same bias lines. The second section's noise seed is SEED + 1. Compile both files with logic/nelba_ctrl.sv and set the top module to nelba_ch4. Its agreement with the channel's transistors at tt is in the model records (doc/records.md, section 6).

## 8. Logic bench

tests/logic/ctrl_tb.sv is a self-checking testbench of the model with the logic's RTL inside, run in Verilator by scripts/ctrl_tb.tcl as the command bench ctrl_tb. It prints each failure and the count as ctrl_tb.failures. It checks the following.

| Case | Check |
|---|---|
| en low, clk running, every unit code | rdy 0, hold 1, u2 and u34 0, outputs at 0 V |
| en high 1 us after a clk rise | rdy at the second clk rise after rst_n, within T_RESET and two clk periods, output common mode within 10 mV of VCM at rdy |
| every rise of rdy | exactly the second clk rise after rst_n, and hold the complement of rdy throughout |
| during hold, 200 mVpp tone at the input | differential output exactly zero |
| every unit code while running | 1, 2, 4 and 4 units selected at once, rdy stays 1 |
| clk stopped for 200 us after the release | rdy and hold unchanged |
| en pulse of half the reset delay | rst_n and rdy stay low |
| clk stopped across the release, then restarted | rdy stays 0 until the second clk rise after the restart |
| response against the unit count | f0 at one unit 750 to 1250 Hz, ratios of two and four units to one of 1.7 to 2.3 and 3.4 to 4.6, gain at f0 at four units within 1 dB |

`signoff sim signoff/nelba.toml ctrl_tb` gave 0 failures, with f0 of 929.9, 1855.3 and 3692.6 Hz at one, two and four units from the tt parameters. The planted fault tests/faults/ctrl_one_stage_sync.patch, which takes rdy from the synchroniser's first stage, gives 3 failures (rdy at the first clk rise after rst_n, twice, and a release at the first rise).

## 9. Tests

tests/measure/model_fit_test.tcl tests the fit's procedures on hand-written netlists in tests/cases/model and on synthetic block logs: value parsing, capacitor counting with mixed sizes and a missing node refused, the odd fit of a known fifth-order curve with offset and even terms added, the large-signal fit of a grid made with unequal known KCI, KCO and KOD plus an offset and common-mode to differential terms, the common-mode fit of a grid with a known shift and a slope that falls with the swing (refused where the zero-swing curve is missing, a curve bends back or no zero lies in range), the noise fit in both orders of its two densities, the node capacitances and input conductances with unequal values so that a swapped count shows, and the error figure above and below. It also builds the model in Verilator with four linear parameter sets, one with input conductance, and compares its f0 with the phase zero of the loop equations' transfer function, computed in Tcl. The last `make measure` gave 69 passed and 0 failed, with the model within 0.1 % of the equations.
