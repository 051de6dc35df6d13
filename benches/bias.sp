Nelba bias block standalone check: levels, mirror currents, wake-up, power-down current, vgb step
* ==============================================================================
* bias.sp : bias block alone, levels, wake-up and power-down
* ==============================================================================
* pd is high until 10 us. Power-down current is taken over 6 to 9.9 us, final
* levels over 60 to 65 us, wake times from 10 us, and a 5 nA step into vgb
* from 70 to 85 us shows the replica loop's response. The lines carry
* stand-ins for the transconductors' loads as fingered devices.

* ---- supply and reference ----
.param vsup = {vdd}

* ---- supplies, reference current, power-down ----
vdd vdd 0 {vsup}
* PTAT reference, 100 nA at 27 C, from a kit PMOS mirror on vdd, through an
* ammeter; the mirror's diode sits on a supply of its own
Vrs vrs 0 {vsup}
Bref pgr 0 I = 100n * (temper + 273.15) / 300.15
XPr1 pgr pgr vrs vrs sg13_lv_pmos w=2u l=8u
XPr2 ibsrc pgr vdd vdd sg13_lv_pmos w=2u l=8u
Vam ibsrc ibias 0
vpd pd 0 PWL(0 {vsup} 10u {vsup} 10.01u 0)

XDUT ibias pd vbp vbn vgb vcm vdd 0 nelba_bias

* ---- loads on the lines ----
* Separate bench sources for the loads, so that i(vdd) is the block's own
* current plus the ibias source. Identical devices in parallel are written
* as one device with ng fingers (a load stand-in).
vddl vddl 0 {vsup}
vdn dn 0 0.45
vdp dp 0 0.7
vsp sp 0 {0.8*vsup}
vdpd dpd 0 0.4
vwl wl 0 {vsup/2}
vdc dc 0 0.45
* 320 n-fingers on vbn, drains at 0.45 V
XLNA dn vbn lnm 0 sg13_lv_nmos w=2560u l=0.5u ng=320
XLNB lnm vbn 0 0 sg13_lv_nmos w=96u l=16u ng=320
* 64 p-fingers on vbp, drains at 0.7 V
XLP dp vbp vddl vddl sg13_lv_pmos w=64u l=4u ng=64
* 32 pair halves on vgb: sources at 0.8 vdd, drains at 0.4 V, wells at vdd/2
XLGB lgm vgb sp wl sg13_lv_pmos w=192u l=12u ng=32
XLGT dpd vgb lgm wl sg13_lv_pmos w=512u l=1u ng=32
* vcm: 32 NMOS gates (assumed w=2u l=2u each) and 0.3 pF for a few wells
XLC dc vcm 0 0 sg13_lv_nmos w=64u l=2u ng=32
cwl vcm 0 0.3p
* copies of the three loads on bench sources, for the line capacitance
* (ac after the transient, with the sources set to the running levels)
vcn cn 0 dc 0 ac 1
vcp cp 0 dc 0 ac 1
vcg cg 0 dc 0 ac 1
vdn2 dn2 0 0.45
vdp2 dp2 0 0.7
vsp2 sp2 0 {0.8*vsup}
XCNA dn2 cn cnm 0 sg13_lv_nmos w=2560u l=0.5u ng=320
XCNB cnm cn 0 0 sg13_lv_nmos w=96u l=16u ng=320
XCP dp2 cp vddl vddl sg13_lv_pmos w=64u l=4u ng=64
XCGB cgm cg sp2 wl sg13_lv_pmos w=192u l=12u ng=32
XCGT dpd cg cgm wl sg13_lv_pmos w=512u l=1u ng=32
* step test on the vgb loop
istep 0 vgb PULSE(0 5n 70u 10n 10n 15u 1)

.control
set num_threads=1
tran 0.05u 100u 0 0.5u
let vsup_v = @vdd[dc]
meas tran iref_a avg i(vam) from=60u to=65u

* -- power-down (pd = 1) --
meas tran ipd_a avg i(vdd) from=6u to=9.9u
meas tran vbn_pd avg v(vbn) from=6u to=9.9u
meas tran vbp_pd avg v(vbp) from=6u to=9.9u
meas tran vgb_pd avg v(vgb) from=6u to=9.9u
meas tran vcm_pd avg v(vcm) from=6u to=9.9u
meas tran vref_pd avg v(xdut.vref) from=6u to=9.9u
meas tran vpin_pd avg v(ibias) from=6u to=9.9u
let i_pd_na = -ipd_a*1e9
let vbn_pd_mv = vbn_pd*1e3
let vgb_pd_mv = vgb_pd*1e3
let vcm_pd_mv = vcm_pd*1e3
let vref_pd_mv = vref_pd*1e3
let vbp_pd_v = vbp_pd
let vpin_pd_v = vpin_pd
print i_pd_na vbn_pd_mv vgb_pd_mv vcm_pd_mv vref_pd_mv vbp_pd_v vpin_pd_v

* -- running levels --
meas tran irun_a avg i(vdd) from=60u to=65u
meas tran vbn_v avg v(vbn) from=60u to=65u
meas tran vbp_v avg v(vbp) from=60u to=65u
meas tran vgb_v avg v(vgb) from=60u to=65u
meas tran vcm_v avg v(vcm) from=60u to=65u
meas tran vref_v avg v(xdut.vref) from=60u to=65u
meas tran vsrc_replica_v avg v(xdut.src) from=60u to=65u
meas tran vpin_v avg v(ibias) from=60u to=65u
meas tran vdn_v avg v(xdut.dn) from=60u to=65u
meas tran vnb_v avg v(xdut.nb) from=60u to=65u
meas tran vtail_v avg v(xdut.tail) from=60u to=65u
meas tran ildn_a avg i(vdn) from=60u to=65u
meas tran ildp_a avg i(vdp) from=60u to=65u
meas tran ilsp_a avg i(vsp) from=60u to=65u
let i_block_na = (-irun_a - iref_a)*1e9
let p_block_uw = (-irun_a - iref_a)*vsup_v*1e6
let vcm_err_mv = (vcm_v - vsup_v/2)*1e3
let vref_err_mv = (vref_v - 0.8*vsup_v)*1e3
let vsrc_err_mv = (vsrc_replica_v - vref_v)*1e3
let i_nfinger_na = -ildn_a/320*1e9
let i_pfinger_na = ildp_a/64*1e9
* i_pair_half_na: one load half at the bench's fixed 0.8 vdd source; it
* shows how far the replica's source is from 0.8 vdd (about 2.5 %/mV)
let i_pair_half_na = -ilsp_a/32*1e9
let nfinger_ratio = i_nfinger_na/(iref_a*1e9/4)
let pfinger_ratio = i_pfinger_na/(iref_a*1e9/2)
print vbn_v vbp_v vgb_v vcm_v vref_v vsrc_replica_v vpin_v
print i_block_na p_block_uw vcm_err_mv vref_err_mv vsrc_err_mv vdn_v vnb_v vtail_v
print i_nfinger_na i_pfinger_na i_pair_half_na nfinger_ratio pfinger_ratio

* -- wake-up: last entry into the band, counted from the pd edge at 10 us --
let e_vbn = abs(v(vbn)-vbn_v)
let e_vbp = abs(v(vbp)-vbp_v)
let e_vgb = abs(v(vgb)-vgb_v)
let e_vcm = abs(v(vcm)-vcm_v)
let e_vref = abs(v(xdut.vref)-vref_v)
let tol_vbn = 0.01*vbn_v
let tol_vbp = 0.01*vbp_v
let tol_vgb = 0.01*vgb_v
let tol_vcm = 0.01*vcm_v
let tol_vref = 0.01*vref_v
meas tran tw_vbn when e_vbn=tol_vbn cross=last from=10u to=65u
meas tran tw_vbp when e_vbp=tol_vbp cross=last from=10u to=65u
meas tran tw_vgb when e_vgb=tol_vgb cross=last from=10u to=65u
meas tran tw_vcm when e_vcm=tol_vcm cross=last from=10u to=65u
meas tran tw_vcm1 when e_vcm=1m cross=last from=10u to=65u
meas tran tw_vref when e_vref=tol_vref cross=last from=10u to=65u
let t_settle_vbn_us = (tw_vbn-10u)*1e6
let t_settle_vbp_us = (tw_vbp-10u)*1e6
let t_settle_vgb_us = (tw_vgb-10u)*1e6
let t_settle_vcm_us = (tw_vcm-10u)*1e6
let t_settle_vcm_1mv_us = (tw_vcm1-10u)*1e6
let t_settle_vref_us = (tw_vref-10u)*1e6
print t_settle_vbn_us t_settle_vbp_us t_settle_vgb_us t_settle_vcm_us t_settle_vcm_1mv_us t_settle_vref_us
meas tran vbn_peak max v(vbn) from=10u to=40u
meas tran vbp_low min v(vbp) from=10u to=40u
meas tran vgb_peak max v(vgb) from=10u to=40u
meas tran vpin_wake max v(ibias) from=10.1u to=40u
let vbn_overshoot_pct = (vbn_peak/vbn_v - 1)*100
let vbp_undershoot_pct = (1 - vbp_low/vbp_v)*100
let vgb_overshoot_pct = (vgb_peak/vgb_v - 1)*100
let vpin_wake_max_v = vpin_wake
print vbn_overshoot_pct vbp_undershoot_pct vgb_overshoot_pct vpin_wake_max_v

* -- vgb loop step: 5 nA into vgb from 70 to 85 us --
meas tran vgb_pre avg v(vgb) from=66u to=70u
meas tran vgb_smax max v(vgb) from=70u to=85u
meas tran vgb_send find v(vgb) at=85u
meas tran vgb_rmin min v(vgb) from=85u to=100u
let vgb_step_mv = (vgb_send - vgb_pre)*1e3
let vgb_step_overshoot_pct = (vgb_smax - vgb_send)/(vgb_send - vgb_pre)*100
let vgb_release_undershoot_pct = (vgb_pre - vgb_rmin)/(vgb_send - vgb_pre)*100
print vgb_step_mv vgb_step_overshoot_pct vgb_release_undershoot_pct

* -- line capacitance of the loads at the running levels --
let vcn_dc = vbn_v
let vcp_dc = vbp_v
let vcg_dc = vgb_v
alter vcn dc = vcn_dc
alter vcp dc = vcp_dc
alter vcg dc = vcg_dc
ac lin 1 1k 1k
let c_vbn_pf = -imag(i(vcn))/(2*pi*1e3)*1e12
let c_vbp_pf = -imag(i(vcp))/(2*pi*1e3)*1e12
let c_vgb_pf = -imag(i(vcg))/(2*pi*1e3)*1e12
print c_vbn_pf c_vbp_pf c_vgb_pf
.endc
.end
