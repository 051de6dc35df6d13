* gm.sp : transconductance of one drawn unit on the bias block

.include $ROOT/benches/bench.inc
.include $ROOT/spice/nelba_bias.spice
.param vin_ac = 1

Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0 nelba_bias

* ------------------------------------------------------------------------------
* Unit 1 alone, outputs held at vcm through ammeters
* ------------------------------------------------------------------------------
Eop    outp   0      vcm    0      1
Eon    outn   0      vcm    0      1
Vaop   outp   gop    0
Vaon   outn   gon    0
Xgm    inp inn gop gon gop gon vcm vbp vbn vgb u1 u2 u34 vdd 0    nelba_gm

.control
set num_threads=1
* unit selects at their sources, one unit
let units_selected = 0
let units_selected = 1 + (@vcu2[dc] gt @vdd[dc] / 2) + 2 * (@vcu34[dc] gt @vdd[dc] / 2)
print units_selected
if units_selected ne 1
  echo "one unit not selected"
  quit
end

ac lin 1 1k 1k
let gm_unit_ns = 1e9 * abs(i(vaop) - i(vaon)) / 2
print gm_unit_ns
.endc
.end
