# Nelba design failures

Each entry gives the failing case, its cause and the fix. Figures come from schematic runs with the kit's typical, slow and fast models.

## 1. Plain NMOS loads halved the Q

A plain sg13_lv_nmos carrying 100 nA at 0.45 V showed an output conductance of 20 to 40 nS whatever its length (0.3 um by 2 um up to 1.2 um by 8 um, and 16 nS at 20 um), an Early voltage of about 2.5 V. With three transconductors on bp this adds about 100 nS a side against a damping Gm of 220 nS, so the gain at f0 would have fallen by about 3 dB. The loads, and then the pair halves for the same reason, were made self-cascode composites (a narrow, long source-side device under a wide, short drain-side device on one gate). A 25 nA n-finger (8 um by 0.5 um over 0.3 um by 16 um) measures 0.35 nS, and a pair half 0.3 to 0.7 nS.

## 2. A weak-inversion pair missed the distortion budget

The first pair (16 um by 2 um, 107 nA a device) had gmb/ID of 6.8 S/A at 0.25 V of forward bias and 0.92 % third harmonic at 100 mV peak differential, against 0.6 % in the budget. Moving the pair into moderate inversion (W/L of 0.5) brought the third harmonic to 0.27 % at the cost of a 200 nA tail a unit.

## 3. Off DDA slices lifted the common-mode line

At fast (ff, 1.1 V, 70 C) with one unit, the mirror output of each off DDA slice leaked into the shared common-mode line. The line rose to the point where the on slice had no control left, the output common mode sat 43 mV low and the gain at f0 fell by 1.6 dB. An off slice now holds its mirror gate at vdd.

## 4. Thin-oxide switches leaked the common-mode range away

At fast, an off sg13_lv_nmos leaks 1.4 to 4.8 nA at VGS = 0 whatever its length. The three off units' load switches and the power-down clamps drew about 12 nA a side from a node whose controlled load carries 25 nA. The grounded-source switches of the loads, the DDA slice, the line diode and the power-down clamps are now sg13_hv_nmos (3 pA off, 30 kohm on at 0.9 V). A thick-oxide PMOS was tried for the tail switch as well and starved the tail at slow, so that switch stayed an sg13_lv_pmos with a 0.5 um channel.

## 5. Flicker noise set the dynamic range

With a 2 um by 4 um pair bottom and 0.15 um by 8 um load bottoms, .noise gave 185 uV rms from 10 Hz to 20 kHz, a dynamic range of 51.6 dB against 55 dB. The spectrum was 19 uV/sqrt(Hz) at 10 Hz and still 4 uV/sqrt(Hz) at 1 kHz, so flicker noise dominated. The pair bottom grew to 6 um by 12 um and the n-finger bottom to 0.3 um by 16 um, which gave 92 uV rms (57.7 dB) at tt and 58.0 dB at fast.

## 6. The replica loop was too slow for the larger pair

With the larger pair, 32 pair halves put about 9 pF on vgb. The replica OTA, with a 50 nA tail, had not brought the replica source within 35 mV of vref 50 us after power-up. The tail was doubled to 100 nA, so vgb settles within 1 % in 38 to 40 us and the replica source sits within 1 mV of vref.

## 7. Transient runs stop at the reference pin

Whole-circuit transients stopped with "timestep too small" at the reference pin, or at the gate of the bench's reference mirror (pgr), most often at en rising or at a clock edge. An ideal current source straight into the pin, a buffered mirror gate, trapezoidal integration and a 100 pS shunt on every node (rshunt, which cut f0 by 5 %) were tried, and none removed the cause. Entry 9 gives the cause and the fix.

## 8. A flip-flop missed a clock edge in simulation

With a 0.5 us maximum step and the default abstol, the second synchroniser flip-flop sometimes missed the second gated clock edge, and rdy came one clock period late. The first stage's output flipped for a few nanoseconds at the ungated clock edge with en steady, a Newton jump between the two stable states of its latch rather than a circuit effect: a 0.1 us maximum step, trapezoidal integration or abstol 1e-13 each removed it. The clock now starts 5 us after time zero, so that the clock gate's latch settles open to en before the first edge. The runs use abstol 1e-15, and rdy is printed by the wake bench, so a late edge shows there.

## 9. Slow clock edges opened both latches of the flip-flops

The stops of entry 7 named pgr only because ngspice names the first node of its list that fails the convergence test, and every node failed at once. With the bench's reference moved to the end of the deck, the same run stopped at the same instant at the first node of the new list (vcmbuf). Every stop fell exactly on a clk edge. The logic alone reproduced it in 3 s at ss, 0.9 V, 0 C: the clock gate alone ran through, each flip-flop alone ran through, and the flip-flops clocked straight from clk ran through, but the kit's clock gate driving the flip-flops stopped at the sixth clk rise. Larger iteration limits, trapezoidal integration, a smaller step, 2 fF on every logic net and any abstol from 1e-12 to 1e-15 did not remove it. Without the clock gate the runs went through, but at ff, 1.1 V, 70 C the first flip-flop's output rose at a clk fall and rdy came one clk period early, the same under every solver option, so it was a circuit effect and not a numerical one. The benches drove clk with 10 ns edges through 1 kohm, four times the 2.5 ns maximum transition of the kit's cell library, so the master and slave latches were open together during each edge and the constant 1 of the first stage flowed through. With 1 ns edges the logic without its clock gate released rdy at exactly the second clk rise after en at tt, at both corners and at the three crossings, with abstol at the default 1 pA. Every bench now takes its pins from one include with 1 ns edges, the clock gate is gone with the power domain, and abstol is back at the default, which also cured the operating point of the cmfb bench at ss, 0.9 V, 70 C (entry 10). A clk source on the chip must keep its edges inside the same 2.5 ns.

## 10. abstol of 1e-15 broke operating points

With abstol at 1e-15, chosen for entry 8, the cmfb bench at ss, 0.9 V, 70 C found no operating point at two and four units and ran for minutes. At the default 1 pA it converges by dynamic gmin stepping in seconds at every unit count, with no transient operating point (cmfb at the crossing hot_slow, `signoff sim signoff/crossings/nelba_crossings.toml cmfb --corner hot_slow`, schematic: 81.5, 78.1 and 65.5 degrees at one, two and four units).

## 11. The dynamic range toward the stretch row

The noise bench ranks each device by its integrated output noise. At tt, on the schematic, the three largest were the pair bottoms of the second integrator's transconductor (31.5 uV each, mostly flicker) and its fixed load bottom (27.1 uV, flicker). Of the 92.2 uV in all, 70.8 uV was flicker and 59.0 uV channel noise, 52 uV of it from the pair bottoms. The attempts below were each run with `signoff sim signoff/nelba.toml noise --schematic` at tt, slow and fast on a copy of the circuit, and the table gives the worst corner.

| Attempt | Change | Dynamic range, worst corner |
|---|---|---|
| 0 | as built | 57.66 dB (slow) |
| 1 | every n-finger bottom, in the transconductor and the bias block, at 0.6 um by 32 um instead of 0.3 um by 16 um | 58.80 dB (tt) |
| 2 | pair bottoms and the replica bottom at 8.5 um by 17 um instead of 6 um by 12 um | 58.32 dB (tt) |
| 3 | attempts 1 and 2 together | 59.68 dB (tt) |
| 4 | attempt 3 with the common-mode controlled loads and line diode kept at 0.3 um by 16 um | 59.35 dB (tt) |

Attempt 3 cut the common-mode loop's phase margin at four units from 64.5 to 36.7 degrees at tt (34.9 at slow, 39.9 at fast), because the controlled loads' larger gates sit on the loop's control line. Those loads mirror the line diode and not vbn, so attempt 4 kept them small. The margin at four units was then 54.0, 53.2 and 55.9 degrees at tt, slow and fast, still under the 55 degrees of the cmfb row, from the larger internal nodes of the fixed loads and pairs. Neither change was adopted, so the dynamic range stays at 57.7 dB at tt, with 2.7 dB of margin on the dr row. Attempt 4 with a compensated common-mode loop is the path to about 59.3 dB.

After attempt 3 the flicker is 43 uV and the channel noise, about 59 uV and mostly the pairs', sets the figure. 62 dB is 56.1 uV in all. With the flicker of attempt 3 that leaves 35 uV for the channel noise, which falls only as kT/CF, so CF and every tail and load would have to grow 2.8 times to keep f0, and the active power at four units would reach about 10 uW against the 6 uW of the power row. A further fourfold flicker area (n-finger bottoms 64 um long) would bring the flicker to about 22 uV and leave 62 dB at about 1.3 times the capacitance and current, near 5.6 uW, at several times the transconductor's area. That was estimated and not simulated. The stretch row stays printed as unmet.
