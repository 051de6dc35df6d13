# Nelba fourth-order channel

## 1. Design

nelba_ch4 (spice/nelba_ch4.spice) is a fourth-order band-pass channel built from two Nelba filter cores in cascade. The first core's output (midp, midn) drives the second core's input directly, with no buffer, and the second core's output is the channel's output. Both cores take the same unit code, so the channel steps over 1, 2, 3 and 4 kHz nominal as one core does. The channel has the macro's pins (inp, inn, outp, outn, vcm, ibias, en, clk, units0, units1, rdy, vdd, vss) with the same functions and levels (doc/datasheet.md, section 2).

Each core is a KHN biquad with Q = 1 and unity gain at f0, so the channel's response is the square of one core's. Its centre frequency is that of one core, its peak gain is twice one core's in dB, and its -3 dB bandwidth is 0.644 f0 / Q, where each core is -1.5 dB. Two cores of Q = 1 therefore give 0.644 f0, an effective Q of 1.55. The two equal poles make the start transient decay as t exp(-pi f0 t), more slowly than one core's.

## 2. Shared blocks

The two cores share every block of the macro but the core itself, as the following table lists.

| Block | Instances | Shared lines |
|---|---|---|
| Bias (nelba_bias) | one | vbp, vbn, vgb and vcm reach the eight transconductors of both cores |
| Power switch (nelba_pwr) | one | pd, u1, hold, u2, u34 and rdy from one en inverter, one logic header and one reset delay |
| Logic (nelba_ctrl) | one | one enable synchroniser and one unit decode for both cores |
| Filter core (nelba_bpf) | two | none, each core has its own integrating capacitors, hold switches and clamps |

The bias lines carry twice the gate load of one macro, so vgb carries about 15 pF. The replica loop's margin and the settling of vgb after power-down with that load are rows of the channel's configuration on their own bench (bias_ch4), which is not part of the results below.

The second core's input wells are biased by the first core's output common mode, which its common-mode loops hold at vcm, where one core's input wells sit at the driving stage's vcm. The difference is given in section 4 at every corner, and is a few millivolts.

## 3. Verification

The channel's rows are the project's own. They are held in signoff/nelba_ch4.toml, which uses the same corners and the same drawn leaves as signoff/nelba.toml, and in signoff/channel/nelba_ch4_long.toml, which includes it and adds the transients that do not fit in CI. Both simulate the transconductor, bias block, power switch, integrating capacitors and the logic's routed block from their extracted layouts (Magic, capacitance only), and add the wiring estimate of 50 fF on each core's bp and lp nodes, eight nodes in all. Corners are tt (1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives).

The benches are listed in the following table.

| Bench | Circuit | Analysis | Configuration |
|---|---|---|---|
| ch4_ac | bias and both cores, control levels of the bench include | AC at one and four units, operating points | signoff/nelba_ch4.toml (CI) |
| ch4_noise | bias and both cores, control levels of the bench include | .noise 10 Hz to 20 kHz, one unit | signoff/nelba_ch4.toml (CI) |
| ch4_cmfb | bias and both cores, sense inputs broken | AC common-mode loop gain at each core's bp and lp | signoff/nelba_ch4.toml (CI) at one and four units, the long configuration at two and three |
| ch4_pd | whole channel | transient, wake-up at four units, en low from 250 us | signoff/nelba_ch4.toml (CI), fast |
| ch4_power | whole channel | transient, 600 us, four units | long configuration (`make channel-power`), tt |
| ch4_wake | whole channel | transient, 500 us, one and four units | long configuration (`make channel-wake`) |
| ch4_thd | whole channel | transient, 6.5 ms, 1 kHz at 200 mVpp, one unit | long configuration (`make channel-thd`) |

The operating point of the whole channel, and of the single macro, did not converge with two or more units selected: gmin stepping, source stepping and the transient start all failed at tt, while the bias block and the cores alone converge by gmin stepping at every corner. The operating-point benches therefore run the channel's bias block and cores, wired as in spice/nelba_ch4.spice, with the control levels of benches/bench.inc, as the macro's own ac, noise and cmfb benches run one core. The transient benches run the whole channel with its power switch and routed logic, wake it from power-down, and check that rdy is high and that the decoded selects u2 and u34 give the requested count before they measure. Every bench checks its selects against the requested count and prints the count it checked.

The distortion is integrated over the two periods from 4.5 to 6.5 ms, not from 2.5 ms as in the macro's thd bench, because the channel's start transient is still about 2 % of the tone at 2.5 ms at the slow corner. The bench also prints the earlier window's THD, to show the difference.

The power-down bench wakes the channel at four units, checks the selects, and takes en low at 250 us. The clock stops after its sixth rise, as in the bench include: with the clock running on and the logic awake, the solver stopped with "timestep too small" at the seventh rise (218.6 us) at the fast corner. In power-down the logic's supply is off, so the clock reaches only unpowered gates. The input wells are held at 0.45 V throughout, as in the macro's pd bench.

## 4. Results

The rows of signoff/nelba_ch4.toml below come from `signoff run signoff/nelba_ch4.toml -j 2` in the clean-clone CI run of this release, on the bias block as released (doc/bias.md). The transient rows of the long configuration (THD, wake-up, active power and the common-mode margin at two and three units) come from `signoff sim signoff/channel/nelba_ch4_long.toml BENCH --corner tt,slow,fast -j 2` runs made while the bias block was being changed, on an intermediate block with the replica OTA's eight tail fingers and a string bypass that was not kept (design failures note, entry 37). They were not run again on the released block. Every leaf comes from its extracted layout.

The following table gives every row of the channel with its limit and the figures at each corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 937.0 | 784.6 | 1192.8 | met |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.967 | 3.975 | 3.943 | met |
| peak gain at one unit (dB) | -1 to 1 | -0.26 | -0.28 | -1.40 | missed at fast |
| peak gain at four units (dB) | -1 to 1 | -0.20 | -0.24 | -0.86 | met |
| -3 dB bandwidth over f0, one unit | 0.58 to 0.71 | 0.640 | 0.643 | 0.682 | met |
| -3 dB bandwidth over f0, four units | 0.58 to 0.71 | 0.638 | 0.641 | 0.660 | met |
| second core's input common mode less vcm, worse of one and four units (mV) | -10 to 10 | -1.58 | 1.39 | -2.64 | met |
| dynamic range, one unit (dB) | at least 55 | 56.19 | 56.19 | 56.72 | met |
| common-mode margin, worst node of both cores, one and four units (deg) | at least 55 | 70.9, 61.0 | 71.4, 61.6 | 71.6, 61.5 | met |
| vgb within 1 % after power-down, eight transconductors (us) | at most 40 | 15.9 | 46.2 | 35.7 | missed at slow |
| replica loop phase margin, eight transconductors (deg) | at least 55 | 89.4 | 89.0 | 89.5 | met |
| power-down current (nA) | at most 40, fast | | | 15.50 | met |
| common-mode margin, two and three units (deg) | at least 55 | 64.21 (b) | 64.84 (b) | 65.05 (b) | met |
| active power, four units (uW) | at most 12, tt | 8.71 (b) | | | met |
| THD, 1 kHz, 200 mVpp, one unit (dB) | at most -40 | -73.9 (b) | -63.1 (b) | -58.1 (b) | met |
| wake-up, one and four units (us) | at most 200 | 16.4, 14.5 (b) | 22.9, 39.2 (b) | 18.9, 14.1 (b) | met |

(b) marks the long configuration's runs on the intermediate bias block.

The bandwidth row bounds 0.644 f0 within 10 %, which two equal sections reach with Q = 0.91 to 1.11 each, the design review's bounds on one core's Q. The peak gain row keeps one core's bounds of -1 to 1 dB for the channel.

The following table gives the figures that no row holds. Those marked b come from the long runs on the intermediate bias block.

| Figure | tt | slow | fast |
|---|---|---|---|
| f0 at four units (Hz) | 3716.9 | 3119.0 | 4703.5 |
| first core's peak gain, at bp, one and four units (dB) | -0.13, -0.11 | -0.14, -0.11 | -0.78, -0.48 |
| output noise, 10 Hz to 20 kHz, one unit (uV rms) | 109.6 | 109.6 | 103.1 |
| common-mode margin at one, two, three and four units (deg) | 70.86, 67.49 (b), 64.21 (b), 60.95 | 71.40, 68.07 (b), 64.84 (b), 61.56 | 71.61, 68.36 (b), 65.05 (b), 61.51 |
| gain at 1 kHz, 200 mVpp, one unit (dB), b | -0.45 | -2.23 | -2.52 |
| THD over 2.5 to 4.5 ms (dB), b | -69.7 | -53.4 | -57.9 |
| second core's input common mode less vcm under the 1 kHz tone (mV), b | -4.3 | -0.9 | -4.2 |
| output common mode less vcm after wake-up, one and four units (mV), b | -1.5, -1.6 | 1.4, 1.3 | -3.1, -3.0 |
| first core's output common mode within 10 mV after en, one and four units (us), b | 18.9, 13.6 | 19.2, 39.3 | 20.2, 14.3 |
| vgb within 1 % of its final level after en in the wake-up, one and four units (us), b | 32.7, 35.6 | 35.4, 52.5 | 30.8, 17.1 |
| rdy after en (us), b | 60.0 | 60.0 | 60.0 |
| input well current in power-down, each side (nA) | | | 0.13 |

The channel's f0 is that of one core within 0.1 %, although the first core's bp drives the second core's input wells instead of the bench's 1 pF. At the slow and fast corners 1 kHz lies off the channel's centre, so the gain at 1 kHz is 2.2 and 2.5 dB down, and the distortion rises from -73.9 dB at tt to -58.1 dB at fast, where the third harmonic dominates. Over the earlier window the start transient still adds 10 dB at slow, which is why the bench integrates from 4.5 ms. Active power at four units is under twice one macro's, because the bias block and the logic are shared. In the wake-up transient on the intermediate bias block, vgb reached 1 % of its final level 52.5 us after en at slow with four units. The bias row's bench counts from pd falling on loaded lines, while the wake bench counts from en and takes the final level at the end of the run. The output common mode settled well within its 200 us row in that run.

The peak gain at one unit misses its row at the fast corner. The first core peaks at -0.78 dB and the second at -0.61 dB, where one core alone peaks at -0.63 dB in signoff/nelba.toml. Each core loses its share at ff and 70 C, with Q falling to 0.95, and the first core a further 0.15 dB, which the second core's input wells on its outputs would explain; that was not separated by a run. Two cores at one core's own figure already give -1.26 dB. Meeting the row needs a core that holds its peak gain within 0.5 dB at fast, a change to the core that is not made here, so the row stands as missed.

## 5. Runs outside CI

The long runs are make targets in records/channel.mk, which the Makefile includes: `make channel-thd`, `make channel-wake`, `make channel-power` and `make channel-cmfb` each run one bench of signoff/channel/nelba_ch4_long.toml on two jobs into build/channel, and `make channel-long` runs them one after the other. For this record the same `signoff sim` commands were run directly, into folders under build/, on the commit state of section 4. The following table gives each run with its wall time on two jobs, and the time each configuration of the channel takes.

| Run | Corners and counts | Wall time | Result |
|---|---|---|---|
| ch4_thd | tt, slow, fast (947, 700 and 774 s a run) | 1475 s | met at every corner |
| ch4_wake | tt, slow, fast at one and four units (7 to 11 minutes a run) | 1641 s | met at every corner and count |
| ch4_power | tt, on one job | 436 s | met |
| ch4_cmfb at two and three units | slow, fast | 249 s | met |
| signoff/nelba_ch4.toml, ch4_ac, ch4_noise and ch4_cmfb at one and four units | slow, fast | 366 s | met but the peak gain at one unit at fast |
| signoff/nelba_ch4.toml, ch4_pd | fast, on one job | 484 s | met |

The CI configuration's benches took 366 s on two jobs at slow and fast, and the same benches at tt took 127 s for ch4_ac and ch4_noise and about 216 s for ch4_cmfb at one and four units before the bias block changed. With the power-down run of 484 s beside them, the configuration needs about 10 minutes on two idle jobs, without the bias lines' own bench (bias_ch4). The power-down bench is its longest run at 8 minutes, so the configuration cannot finish in less. In the clean-clone CI run of this release, beside the whole circuit's eight jobs and with bias_ch4, it took 1457 s. A failure of the long runs is recorded here as it is met. None of these runs failed a row.

## 6. Open items

Two rows stand in signoff/pending. The peak gain at one unit misses its row at fast by 0.40 dB (section 4), and no attempt at the core was made. vgb with eight transconductors settles within 1 % in 46.2 us at slow against 40 us. doc/bias.md, section 5, gives the cause, and the design failures note, entry 37, the four attempts at it. The channel's measurements have no known-answer tests yet, which signoff/pending lists too.
