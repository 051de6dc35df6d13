* ==============================================================================
* bias_lines.inc : bias lines, replica loop, wake-up and power-down
* ==============================================================================

.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Power-down and unit selects
* ------------------------------------------------------------------------------
* pd is driven here on a node of its own, and the include's pd node is left
* unused. It is high until 10 us. Every unit closes its switches as pd falls,
* as in the macro. The dc values give the running levels to the AC runs.

Vpwr   pwrs   0      dc 0 pwl(0 {vsup} 10u {vsup} 10.01u 0)
Rpwr   pwrs   pwr    1k
Von    ons    0      dc {vsup} pwl(0 0 10u 0 10.01u {vsup})
Ron    ons    on     1k

* ------------------------------------------------------------------------------
* Bias block, replica loop broken at the sense gate
* ------------------------------------------------------------------------------

XDUT   ibias  pwr    vbp    vbn    vgb    vcm    rsrc   rsen   vdd    0    nelba_bias
Vinj   rsen   rsrc   dc 0 ac 1

* ------------------------------------------------------------------------------
* Line loads
* ------------------------------------------------------------------------------
* The deck places its transconductors on these nodes and sets loads to their
* number. Their inputs sit on the include's drive stage, which follows vcm,
* and their outputs and sense inputs on followers of vcm, which also hold the
* include's load capacitors. The loads have a supply of their own, so that
* i(Vdd) is the block's current plus the reference.

.param loads = 4
Vloads nloads 0      {loads}

Vddl   vddl   0      {vsup}
Eop    outp   0      vcm    0      1
Eon    outn   0      vcm    0      1

* ------------------------------------------------------------------------------
* Probe fingers
* ------------------------------------------------------------------------------
* One finger of each line's kind on a follower of the line, so that it adds
* no load: an n-finger with its drain at vcm, a tail p-finger with its drain
* at 0.8 vdd, and a pair half with its source at 0.8 vdd.

Eprn   prn    0      vbn    0      1
Eprp   prp    0      vbp    0      1
Eprg   prg    0      vgb    0      1
Vpdn   pdn    0      {vsup / 2}
Vpdp   pdp    0      {0.8 * vsup}
Vpsg   psg    0      {0.8 * vsup}
Vpdg   pdg    0      {0.4}
Vpwl   pwl    0      {vsup / 2}
XPNT   pdn    prn    pnm    0      sg13_lv_nmos w=8u  l=0.5u
XPNB   pnm    prn    0      0      sg13_lv_nmos w=0.3u l=16u
XPP    pdp    prp    vddl   vddl   sg13_lv_pmos w=1u  l=4u
XPGB   pgm    prg    psg    pwl    sg13_lv_pmos w=6u  l=12u
XPGT   pdg    prg    pgm    pwl    sg13_lv_pmos w=16u l=1u

* ------------------------------------------------------------------------------
* Line capacitance copy
* ------------------------------------------------------------------------------
* One more transconductor on bench sources, unpowered through the transient.
* The AC runs set its sources to the running levels and drive one line at a
* time, and the deck's loads carry loads times its capacitance.

Vddc   vddc   0      dc 0
Vco    co     0      dc 0
Vcc    cc     0      dc 0 ac 0
Vcp    cp     0      dc 0 ac 0
Vcn    cn     0      dc 0 ac 0
Vcg    cg     0      dc 0 ac 0
Xcap   co   co   co   co   co   co   cc  cp  cn  cg  vddc vddc vddc vddc 0 nelba_gm

* ------------------------------------------------------------------------------
* Step into vgb, 5 nA from 70 to 85 us
* ------------------------------------------------------------------------------

Istep  0      vgb    pulse(0 5n 70u 10n 10n 15u 1)

.control
set num_threads=1
save v(vdd) v(vbn) v(vbp) v(vgb) v(vcm) v(rsrc) v(ibias) v(xdut.vref) v(xdut.dn) v(xdut.nb)
+    v(xdut.tail) v(rsen) i(vdd) i(viref) i(vpdn) i(vpdp) i(vpsg)
+    i(vcn) i(vcp) i(vcg) i(vcc)
tran 0.05u 100u 0 0.5u
let vsup_v = v(vdd)[0]

* ------------------------------------------------------------------------------
* Power-down levels and current, 6 to 9.9 us
* ------------------------------------------------------------------------------

meas tran ipd_a    avg i(vdd)       from=6u to=9.9u
meas tran vbn_pd   avg v(vbn)       from=6u to=9.9u
meas tran vbp_pd   avg v(vbp)       from=6u to=9.9u
meas tran vgb_pd   avg v(vgb)       from=6u to=9.9u
meas tran vcm_pd   avg v(vcm)       from=6u to=9.9u
meas tran vref_pd  avg v(xdut.vref) from=6u to=9.9u
meas tran vpin_pd  avg v(ibias)     from=6u to=9.9u
let i_pd_na    = -ipd_a * 1e9
let vbn_pd_mv  = vbn_pd * 1e3
let vgb_pd_mv  = vgb_pd * 1e3
let vcm_pd_mv  = vcm_pd * 1e3
let vref_pd_mv = vref_pd * 1e3
let vbp_pd_v   = vbp_pd
let vpin_pd_v  = vpin_pd
print i_pd_na vbn_pd_mv vgb_pd_mv vcm_pd_mv vref_pd_mv vbp_pd_v vpin_pd_v

* ------------------------------------------------------------------------------
* Running levels and currents, 60 to 65 us
* ------------------------------------------------------------------------------

meas tran iref_a   avg i(viref)     from=60u to=65u
meas tran irun_a   avg i(vdd)       from=60u to=65u
meas tran vbn_v    avg v(vbn)       from=60u to=65u
meas tran vbp_v    avg v(vbp)       from=60u to=65u
meas tran vgb_v    avg v(vgb)       from=60u to=65u
meas tran vcm_v    avg v(vcm)       from=60u to=65u
meas tran vref_v   avg v(xdut.vref) from=60u to=65u
meas tran vrsrc_v  avg v(rsrc)      from=60u to=65u
meas tran vpin_v   avg v(ibias)     from=60u to=65u
meas tran vdn_v    avg v(xdut.dn)   from=60u to=65u
meas tran vnb_v    avg v(xdut.nb)   from=60u to=65u
meas tran vtail_v  avg v(xdut.tail) from=60u to=65u
meas tran ipdn_a   avg i(vpdn)      from=60u to=65u
meas tran ipdp_a   avg i(vpdp)      from=60u to=65u
meas tran ipsg_a   avg i(vpsg)      from=60u to=65u
let i_block_na   = (-irun_a - iref_a) * 1e9
let p_block_uw   = (-irun_a - iref_a) * vsup_v * 1e6
let vcm_err_mv   = (vcm_v - vsup_v / 2) * 1e3
let vref_err_mv  = (vref_v - 0.8 * vsup_v) * 1e3
let vsrc_err_mv  = (vrsrc_v - vref_v) * 1e3
let i_nfinger_na = -ipdn_a * 1e9
let i_pfinger_na = ipdp_a * 1e9
let nfinger_ratio = i_nfinger_na / (iref_a * 1e9 / 4)
let pfinger_ratio = i_pfinger_na / (iref_a * 1e9 / 2)
print vbn_v vbp_v vgb_v vcm_v vref_v vrsrc_v vpin_v
print i_block_na p_block_uw vcm_err_mv vref_err_mv vsrc_err_mv vdn_v vnb_v vtail_v
print i_nfinger_na i_pfinger_na nfinger_ratio pfinger_ratio

* A pair half with its source held at 0.8 vdd carries 100 nA only if the
* replica's source sits there too, about 2.5 % a millivolt.
let i_pair_half_na = -ipsg_a * 1e9
print i_pair_half_na

* ------------------------------------------------------------------------------
* Wake-up, last entry into a 1 % band, from the pd edge at 10 us
* ------------------------------------------------------------------------------

let e_vbn    = abs(v(vbn) - vbn_v)
let e_vbp    = abs(v(vbp) - vbp_v)
let e_vgb    = abs(v(vgb) - vgb_v)
let e_vcm    = abs(v(vcm) - vcm_v)
let e_vref   = abs(v(xdut.vref) - vref_v)
let tol_vbn  = 0.01 * vbn_v
let tol_vbp  = 0.01 * vbp_v
let tol_vgb  = 0.01 * vgb_v
let tol_vcm  = 0.01 * vcm_v
let tol_vref = 0.01 * vref_v
meas tran tw_vbn  when e_vbn=tol_vbn   cross=last from=10u to=65u
meas tran tw_vbp  when e_vbp=tol_vbp   cross=last from=10u to=65u
meas tran tw_vgb  when e_vgb=tol_vgb   cross=last from=10u to=65u
meas tran tw_vcm  when e_vcm=tol_vcm   cross=last from=10u to=65u
meas tran tw_vcm1 when e_vcm=1m        cross=last from=10u to=65u
meas tran tw_vref when e_vref=tol_vref cross=last from=10u to=65u
let t_settle_vbn_us     = (tw_vbn - 10u) * 1e6
let t_settle_vbp_us     = (tw_vbp - 10u) * 1e6
let t_settle_vgb_us     = (tw_vgb - 10u) * 1e6
let t_settle_vcm_us     = (tw_vcm - 10u) * 1e6
let t_settle_vcm_1mv_us = (tw_vcm1 - 10u) * 1e6
let t_settle_vref_us    = (tw_vref - 10u) * 1e6
print t_settle_vbn_us t_settle_vbp_us t_settle_vgb_us t_settle_vcm_us t_settle_vcm_1mv_us t_settle_vref_us

meas tran vbn_peak  max v(vbn)   from=10u   to=60u
meas tran vbp_low   min v(vbp)   from=10u   to=60u
meas tran vgb_peak  max v(vgb)   from=10u   to=60u
meas tran vpin_wake max v(ibias) from=10.1u to=60u
let vbn_overshoot_pct  = (vbn_peak / vbn_v - 1) * 100
let vbp_undershoot_pct = (1 - vbp_low / vbp_v) * 100
let vgb_overshoot_pct  = (vgb_peak / vgb_v - 1) * 100
let vgb_overshoot_mv   = (vgb_peak - vgb_v) * 1e3
let vpin_wake_max_v    = vpin_wake
print vbn_overshoot_pct vbp_undershoot_pct vgb_overshoot_pct vgb_overshoot_mv vpin_wake_max_v

* ------------------------------------------------------------------------------
* Step response of the replica loop
* ------------------------------------------------------------------------------

meas tran vgb_pre  avg v(vgb) from=66u to=70u
meas tran vgb_smax max v(vgb) from=70u to=85u
meas tran vgb_send find v(vgb) at=85u
meas tran vgb_rmin min v(vgb) from=85u to=100u
let vgb_step_mv = (vgb_send - vgb_pre) * 1e3
let vgb_step_overshoot_pct     = (vgb_smax - vgb_send) / (vgb_send - vgb_pre) * 100
let vgb_release_undershoot_pct = (vgb_pre - vgb_rmin) / (vgb_send - vgb_pre) * 100
print vgb_step_mv vgb_step_overshoot_pct vgb_release_undershoot_pct

* ------------------------------------------------------------------------------
* Replica loop gain, broken at the OTA's sense gate
* ------------------------------------------------------------------------------
* Vinj sits between the replica's source and the sense gate, which draws no
* current, so the break loads nothing. The OTA inverts from the sense gate to
* vgb and the replica's source follows vgb, so the loop gain is
* -v(rsrc)/v(rsen). Its phase starts at 0, or at -180 where the replica's
* well current, which moves vref through the divider, outweighs the OTA's
* output conductance (an open-loop pole near 70 Hz in the right half-plane,
* seen at ff, 70 C with the OTA's earlier 100 nA tail). The closed loop is
* stable in both cases, and the margin is read at the crossover, far above
* that pole.

set vsup_s = "$&vsup_v"
set vcm_s  = "$&vcm_v"
set vbp_s  = "$&vbp_v"
set vbn_s  = "$&vbn_v"
set vgb_s  = "$&vgb_v"

op
let vgb_op_err_mv = (v(vgb) - $vgb_s) * 1e3
print vgb_op_err_mv
ac dec 50 0.1 100meg
let tloop    = -v(rsrc) / v(rsen)
let tloop_db = db(tloop)
let tloop_ph = 180 / pi * cph(tloop)
meas ac replica_dc_gain_db  find tloop_db at=0.1
meas ac replica_dc_phase_deg find tloop_ph at=0.1
meas ac replica_ugf_hz      when tloop_db=0
meas ac replica_ph_ugf      find tloop_ph when tloop_db=0
let replica_ugf_khz = replica_ugf_hz / 1e3
print replica_dc_gain_db replica_dc_phase_deg replica_ugf_khz

* A phase that starts near +180 is positive feedback, where 180 plus the
* crossover phase would read as a margin, so no margin is printed.
if replica_dc_phase_deg > 90
  echo "replica loop feeds back positively, no margin"
else
  let replica_pm_deg = 180 + replica_ph_ugf
  print replica_pm_deg
end

* ------------------------------------------------------------------------------
* Line capacitance of the deck's transconductors at the running levels
* ------------------------------------------------------------------------------

alter vinj acmag = 0
alter vddc dc = $vsup_s
alter vco  dc = $vcm_s
alter vcc  dc = $vcm_s
alter vcp  dc = $vbp_s
alter vcn  dc = $vbn_s
alter vcg  dc = $vgb_s

alter vcn acmag = 1
ac lin 1 1k 1k
let c_vbn_pf = -@vloads[dc] * imag(i(vcn)) / (2 * pi * 1e3) * 1e12
print c_vbn_pf
alter vcn acmag = 0
alter vcp acmag = 1
ac lin 1 1k 1k
let c_vbp_pf = -@vloads[dc] * imag(i(vcp)) / (2 * pi * 1e3) * 1e12
print c_vbp_pf
alter vcp acmag = 0
alter vcg acmag = 1
ac lin 1 1k 1k
let c_vgb_pf = -@vloads[dc] * imag(i(vcg)) / (2 * pi * 1e3) * 1e12
print c_vgb_pf
alter vcg acmag = 0
alter vcc acmag = 1
ac lin 1 1k 1k
let c_vcm_pf = -@vloads[dc] * imag(i(vcc)) / (2 * pi * 1e3) * 1e12
print c_vcm_pf
.endc
