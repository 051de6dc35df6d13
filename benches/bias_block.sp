Nelba bias block alone on the lines of four transconductors
* ==============================================================================
* bias_block.sp : vcm, vgb and the replica loop of the bias block
* ==============================================================================

.include $ROOT/benches/bench.inc
.include $ROOT/spice/nelba_gm.spice

* ------------------------------------------------------------------------------
* Bias block, running, replica loop broken at the sense gate
* ------------------------------------------------------------------------------

XDUT   ibias  pd     vbp    vbn    vgb    vcm    rsrc   rsen   vdd    0    nelba_bias
Vinj   rsen   rsrc   dc 0 ac 1
Ivcm   0      vcm    dc 0 ac 0

* ------------------------------------------------------------------------------
* Line loads, the core's four transconductors with every unit on
* ------------------------------------------------------------------------------
* The inputs sit on the include's drive stage, which follows vcm, and the
* outputs and sense inputs on followers of vcm. The schematic cell stands in
* for the drawn one, as this configuration lists the bias block alone.

Eop    outp   0      vcm    0      1
Eon    outn   0      vcm    0      1
Xg1    inp  inn  outp outn outp outn vcm vbp vbn vgb u1 u1 u1 vdd 0 nelba_gm
Xg2    inp  inn  outp outn outp outn vcm vbp vbn vgb u1 u1 u1 vdd 0 nelba_gm
Xg3    inp  inn  outp outn outp outn vcm vbp vbn vgb u1 u1 u1 vdd 0 nelba_gm
Xg4    inp  inn  outp outn outp outn vcm vbp vbn vgb u1 u1 u1 vdd 0 nelba_gm

* ------------------------------------------------------------------------------
* Probe n-finger
* ------------------------------------------------------------------------------
* One n-finger on a follower of vbn, drain at vcm, adds no load to the line.

Eprn   prn    0      vbn    0      1
Vpdn   pdn    0      {vsup / 2}
XPNT   pdn    prn    pnm    0      sg13_lv_nmos w=8u   l=0.5u
XPNB   pnm    prn    0      0      sg13_lv_nmos w=0.3u l=16u

.control
set num_threads=1
save v(vdd) v(vcm) v(vgb) v(vbn) v(vbp) v(rsrc) v(rsen) v(xdut.vref) i(viref) i(vpdn)

* ------------------------------------------------------------------------------
* Running levels
* ------------------------------------------------------------------------------

op
let vsup_v        = v(vdd)
let vcm_err_mv    = (v(vcm) - vsup_v / 2) * 1e3
let vref_err_mv   = (v(xdut.vref) - 0.8 * vsup_v) * 1e3
let vsrc_err_mv   = (v(rsrc) - v(xdut.vref)) * 1e3
let vgb_v         = v(vgb)
let vbn_v         = v(vbn)
let vbp_v         = v(vbp)
let iref_na       = i(viref) * 1e9
let nfinger_ratio = -i(vpdn) * 1e9 / (iref_na / 4)
print vcm_err_mv vref_err_mv vsrc_err_mv vgb_v vbn_v vbp_v iref_na nfinger_ratio

* ------------------------------------------------------------------------------
* Replica loop gain
* ------------------------------------------------------------------------------
* The OTA inverts from the sense gate to vgb and the replica's source follows
* vgb, so the loop gain is -v(rsrc)/v(rsen). The margin is read at the
* crossover. At fast the phase starts at -180, from a right-half-plane pole
* near 70 Hz that the closed loop tolerates.

ac dec 50 0.1 100meg
let tloop    = -v(rsrc) / v(rsen)
let tloop_db = db(tloop)
let tloop_ph = 180 / pi * cph(tloop)
meas ac loop_ugf_hz  when tloop_db=0
meas ac loop_ph_ugf  find tloop_ph when tloop_db=0
meas ac loop_gain_db find tloop_db at=0.1
meas ac loop_ph_low  find tloop_ph at=0.1
let replica_ugf_khz = loop_ugf_hz / 1e3
let replica_dc_db   = loop_gain_db
print replica_ugf_khz replica_dc_db

* A phase that starts near +180 is positive feedback, where 180 plus the
* crossover phase would read as a margin, so no margin is printed.
if loop_ph_low > 90
  echo "replica loop feeds back positively, no margin"
else
  let replica_pm_deg = 180 + loop_ph_ugf
  print replica_pm_deg
end

* ------------------------------------------------------------------------------
* vcm's source resistance and noise
* ------------------------------------------------------------------------------
* A 1 A AC current into vcm reads the divider's source impedance, two halves
* of five 1 Mohm rhigh units in parallel. Its real part, integrated as
* 4kT Re(Z) from 10 Hz to 20 kHz, is the noise of a passive network of that
* impedance at the corner's temperature. The .noise run gives the noise that
* the devices make at vcm over the same band; a ratio near 1 shows that the
* resistors, drawn or not, make their thermal noise.

alter @vinj[acmag]=0
alter @ivcm[acmag]=1
ac dec 20 10 20k
let zre_ohm = real(v(vcm))
meas ac vcm_rout_ohm find zre_ohm at=10
let vcm_rout_mohm  = vcm_rout_ohm / 1e6
* ngspice sets $temp from a .temp line only, and runs at 27 C without one
if $?temp = 0
  set temp = 27
end
let kt4            = 4 * 1.380649e-23 * ($temp + 273.15)
let vth2           = integ(kt4 * zre_ohm)
let vcm_thermal_uv = 1e6 * sqrt(vth2[length(vth2) - 1])
print vcm_rout_mohm vcm_thermal_uv
set thermal_uv = "$&vcm_thermal_uv"

* noise keeps no data under the save list above; the integrated noise is
* the current plot after the run
save all
noise v(vcm) ivcm dec 20 10 20k 1
let vcm_noise_uv    = 1e6 * onoise_total
let vcm_noise_ratio = vcm_noise_uv / $thermal_uv
print vcm_noise_uv vcm_noise_ratio
.endc
.end
