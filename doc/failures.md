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

Whole-circuit transients can stop with "timestep too small" at the reference pin, or at the nearest high-impedance node of the bench's reference, most often at en rising or at the release of hold. An ideal current source straight into the pin failed most often, so the bench's reference is a kit PMOS mirror from vdd. Three further remedies were tried and dropped: a buffered mirror gate with 10 kohm and 1 pF of wire, which failed more often under abstol 1e-15; trapezoidal integration; and a 100 pS shunt on every node (rshunt), which made every run converge but cut the pair current at slow by 7 % and f0 by 5 %. Some corners and samples still stop, and the rows that they serve stand in signoff/pending until the cause is found.

## 8. A flip-flop missed a clock edge in simulation

With a 0.5 us maximum step and the default abstol, the second synchroniser flip-flop sometimes missed the second gated clock edge, and rdy came one clock period late. The first stage's output flipped for a few nanoseconds at the ungated clock edge with en steady, a Newton jump between the two stable states of its latch rather than a circuit effect: a 0.1 us maximum step, trapezoidal integration or abstol 1e-13 each removed it. The clock now starts 5 us after time zero, so that the clock gate's latch settles open to en before the first edge. The runs use abstol 1e-15, and rdy is printed by the wake bench, so a late edge shows there.
