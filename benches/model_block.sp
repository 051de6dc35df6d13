* model_block.sp : transconductor and capacitor figures for the model fit

.include $ROOT/benches/bench.inc
.param vin_ac = 1

* ------------------------------------------------------------------------------
* One transconductor on the bias block, outputs held at vcm
* ------------------------------------------------------------------------------
* The outputs are held through ammeters by sources that follow vcm, with a
* differential AC drive of their own for the output admittance and a
* common-mode offset Voc for the large-signal runs. The common-mode sense
* gates sit on the outputs, as in the core. nout carries the differential
* output current as a voltage, for the noise run.
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Voc    vco    vcm    dc 0
Eop    hp     0      vco    0      1
Eon    hn     0      vco    0      1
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
* The large-signal runs at the end are made at one unit only.
let vu2 = v(u2)
let large_v = vu2 lt 0.5
set large = "$&large_v"

* capacitors, transconductance and input admittance at 1 kHz
ac lin 1 1k 1k
let omega  = 2 * pi * 1k
let c_cf   = abs(imag(i(vcf))) / omega
let c_load = abs(imag(i(vcl))) / omega
let gm     = abs(i(vaop) - i(vaon)) / 2
let iin    = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 2 / 10k
let g_in   = real(iin / (v(inp) - v(inn)))
let c_in   = imag(iin / (v(inp) - v(inn))) / omega
print c_cf c_load gm g_in c_in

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

* ------------------------------------------------------------------------------
* Large-signal terms, one unit
* ------------------------------------------------------------------------------
* Differential output current over the input's differential and common-mode
* voltages (each input side from -125 to 75 mV about vcm, so that the
* common mode reaches the 60 mV fall of a 400 mVpp swing) at held outputs of
* differential -200 to 200 mV and common-mode offset -60 to 20 mV. Every
* point prints the voltages at the pins, as the run found them.
if $large
  foreach od -0.2 -0.1 0 0.1 0.2
    foreach oc -0.06 -0.02 0.02
      let half = ($od) / 2
      let minus = 0 - half
      set plus_s = "$&half"
      set minus_s = "$&minus"
      alter vop dc = $minus_s
      alter von dc = $plus_s
      alter voc dc = $oc
      dc vsp -0.125 0.075 0.025 vsn -0.125 0.075 0.025
      let gvd = v(inp) - v(inn)
      let gc  = (v(inp) + v(inn)) / 2 - v(vcm)
      let god = v(outp) - v(outn)
      let goc = (v(outp) + v(outn)) / 2 - v(vcm)
      let gid = (i(vaon) - i(vaop)) / 2
      let k = 0
      while k < length(gvd)
        let a = gvd[k]
        let b = gc[k]
        let c = god[k]
        let d = goc[k]
        let e = gid[k]
        echo "grid $&a $&b $&c $&d $&e"
        let k = k + 1
      end
    end
  end

* Common-mode current into the outputs over the output common-mode offset,
* at held differential outputs from 0 to 250 mV, with the inputs at vcm.
  alter vsp dc = 0
  alter vsn dc = 0
  foreach od 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25
    let half = ($od) / 2
    let minus = 0 - half
    set plus_s = "$&half"
    set minus_s = "$&minus"
    alter vop dc = $minus_s
    alter von dc = $plus_s
    dc voc -0.12 0.04 0.01
    let god = v(outp) - v(outn)
    let goc = (v(outp) + v(outn)) / 2 - v(vcm)
    let gic = (i(vaon) + i(vaop)) / 2
    let k = 0
    while k < length(god)
      let a = god[k]
      let b = goc[k]
      let c = gic[k]
      echo "cmgrid $&a $&b $&c"
      let k = k + 1
    end
  end
end
.endc
.end
