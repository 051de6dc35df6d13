* model_block.sp : transconductor and capacitor figures for the model fit

.include $ROOT/benches/bench.inc
.param vin_ac = 1

* ------------------------------------------------------------------------------
* One transconductor on the bias block, outputs held at vcm
* ------------------------------------------------------------------------------
* The outputs are held through ammeters by sources that follow vcm, with a
* differential AC drive of their own for the output admittance. The
* common-mode sense gates sit on the outputs, as in the core. nout carries
* the differential output current as a voltage, for the noise run.
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Eop    hp     0      vcm    0      1
Eon    hn     0      vcm    0      1
Vop    hp     outp   dc 0 ac 0
Von    hn     outn   dc 0 ac 0
Vaop   outp   gop    0
Vaon   outn   gon    0
Xgm    inp inn gop gon gop gon vcm vbp vbn vgb u1 u2 u34 vdd 0    nelba_gm
Bnout  nout   0      V = (i(vaon) - i(vaop)) / 2

* ------------------------------------------------------------------------------
* Capacitors, one of each size in the core and the load
* ------------------------------------------------------------------------------
* Sizes, and the unit count, are parameters that the fit script appends,
* read from the core's and the bench's netlists.
Vcf    cf     0      dc 0 ac 1
XCf    cf     0      cap_cmim w={cf_w} l={cf_l}
Vcl    cl     0      dc 0 ac 1
XCl    cl     0      cap_cmim w={load_w} l={load_l}

.control
set num_threads=1

op
let vcm_v = v(vcm)
print vcm_v

* capacitors and transconductance at 1 kHz
ac lin 1 1k 1k
let omega  = 2 * pi * 1k
let c_cf   = abs(imag(i(vcf))) / omega
let c_load = abs(imag(i(vcl))) / omega
let gm     = abs(i(vaop) - i(vaon)) / 2
let iin    = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 2 / 10k
let c_in   = imag(iin / (v(inp) - v(inn))) / omega
print c_cf c_load gm c_in

* output admittance, 1 V differential on the held outputs
alter vsp acmag = 0
alter vsn acmag = 0
alter vop acmag = -0.5
alter von acmag = 0.5
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let yout = (i(vaop) - i(vaon)) / 2
let go   = real(yout)
let c_out = imag(yout) / omega
print go c_out

* output current noise, at 10 Hz and 10 kHz
* The noise run needs an AC magnitude on its input source.
alter vsp acmag = 0.5
alter vop acmag = 0
alter von acmag = 0
noise v(nout) vsp dec 10 10 10k
* Plot numbers run on across analyses, so the spectrum is taken as the plot
* before the integrated one.
setplot previous
let in_10_a  = onoise_spectrum[0]
let in_10k_a = onoise_spectrum[30]
print in_10_a in_10k_a

* transfer curve, current delivered into outp, differential input from -250
* to 250 mV
foreach half -0.125 -0.1125 -0.1 -0.0875 -0.075 -0.0625 -0.05 -0.0375 -0.025 -0.0125 0 0.0125 0.025 0.0375 0.05 0.0625 0.075 0.0875 0.1 0.1125 0.125
  let minus = 0 - ($half)
  set other = "$&minus"
  alter vsp dc = $half
  alter vsn dc = $other
  op
  let vd    = 2 * ($half)
  let idiff = (i(vaon) - i(vaop)) / 2
  echo "curve $&vd $&idiff"
end
.endc
.end
