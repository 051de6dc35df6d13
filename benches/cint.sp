* cint.sp : differential and plate capacitance of the integrating capacitor

* ------------------------------------------------------------------------------
* One port driven, the others held at ground through ammeters
* ------------------------------------------------------------------------------
Vdp    dp     0      dc 0 ac 1
Van1   an1    0      0
Vas1   as1    0      0
Xp     dp an1 as1    nelba_cint

Vdn    dn     0      dc 0 ac 1
Vap2   ap2    0      0
Vas2   as2    0      0
Xn     ap2 dn as2    nelba_cint

.control
set num_threads=1
ac lin 1 1k 1k
let omega = 2 * pi * real(frequency)

let cdiff_pf        = 1e12 * imag(i(van1)) / omega
let cdiff_from_n_pf = 1e12 * imag(i(vap2)) / omega
let cp_vss_ff       = 1e15 * imag(i(vas1)) / omega
let cn_vss_ff       = 1e15 * imag(i(vas2)) / omega
print cdiff_pf cdiff_from_n_pf cp_vss_ff cn_vss_ff

* The schematic carries no plate parasitic, so the mismatch exists only on the
* extracted netlist. A missing figure fails the row.
let cmean_ff = (cp_vss_ff + cn_vss_ff) / 2
if cmean_ff > 0
  let plate_mismatch_pct = 100 * abs(cp_vss_ff - cn_vss_ff) / cmean_ff
  print plate_mismatch_pct
else
  echo "no capacitance from the plates to vss"
end
.endc
.end
