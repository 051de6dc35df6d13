* pd.sp : power-down supply current, inputs held at 0.45 V

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc
.param ten      = 1
.param vin_hold = 0.45
.param units    = 4
.param tclk_stop = 1

* en stays low with the clock running and four units selected. The driving
* stage holds the input wells at 0.45 V.

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

* ------------------------------------------------------------------------------
* Same blocks on split supplies, for the shares
* ------------------------------------------------------------------------------
* The macro is wired again from its blocks so that the power switch, the
* logic, the analog blocks, the reference pin and the inputs each carry their
* own ammeter. Every supply is at vdd, so the split changes no level.
Vdda   vdda   0      {vsup}
Vddb   vddb   0      {vsup}
Vddp   vddp   0      {vsup}
Vrs2   vrs2   0      {vsup}
Xref2  ibsrc  vddb   vrs2   bench_ref
Vaib   ibsrc  ibias2 0
Cib2   ibias2 0      0.5p
Vin2   vin2   0      {vin_hold}
Vainp  vin2   vinp2  0
Vainn  vin2   vinn2  0
Rsp2   vinp2  inp2   10k
Rsn2   vinn2  inn2   10k
Xpwr2  en pd2 u12 vddl2 rst2 iso2 lhold2 lu22 lu342 lrdy2
+      hold2 u22 u342 rdy2 vddp 0                                  nelba_pwr
Vml    vddl2  vddc2  0
Xctrl2 clk rst2 units0 units1 lhold2 lu22 lu342 lrdy2 vddc2 0      nelba_ctrl
Xbias2 ibias2 pd2 vbp2 vbn2 vgb2 vcm2 rsrc2 rsrc2 vddb 0           nelba_bias
Xcore2 inp2 inn2 outp2 outn2 lpp2 lpn2 outp2 outn2 lpp2 lpn2 vcm2 vbp2 vbn2
+      vgb2 u12 u22 u342 hold2 pd2 vdda 0                          nelba_bpf
XCp2   outp2  0      cap_cmim w=25.8u l=25.8u
XCn2   outn2  0      cap_cmim w=25.8u l=25.8u

* x1_src and x1_d1 are the extracted transconductor's net names. signoff maps
* a schematic probe such as xdut.x1.src only one level down, not through the
* core, so this deck runs on the drawn cell and not with --schematic.
.control
set num_threads=1
save i(vdd) i(vdda) i(vddb) i(vddp) i(vml) i(vaib) i(vainp) i(vainn) v(xdut.xcore.xin.x1_src) v(xdut.xcore.xin.x1_d1) v(outp) v(xdut.vddl) v(xdut.u1) v(xdut.u2) v(xdut.u34) v(vdd)
tran 0.2u 200u 0 0.5u

* unit selects
* With en low every unit must be open whatever units asks for, so the count
* of closed units must be zero.
let last_point = length(v(vdd)) - 1
let units_selected = -1
let units_selected = (v(xdut.u1)[last_point] gt v(vdd)[last_point] / 2) + (v(xdut.u2)[last_point] gt v(vdd)[last_point] / 2) + 2 * (v(xdut.u34)[last_point] gt v(vdd)[last_point] / 2)
print units_selected
if units_selected ne 0
  echo "units selected in power-down"
  quit
end

* averages over three clock periods after the clamps have settled
meas tran q_vdd  integ i(vdd)   from=100u to=191.5528u
meas tran q_vdda integ i(vdda)  from=100u to=191.5528u
meas tran q_vddb integ i(vddb)  from=100u to=191.5528u
meas tran q_vddp integ i(vddp)  from=100u to=191.5528u
meas tran q_vml  integ i(vml)   from=100u to=191.5528u
meas tran q_ib   integ i(vaib)  from=100u to=191.5528u
meas tran q_inp  integ i(vainp) from=100u to=191.5528u
meas tran q_inn  integ i(vainn) from=100u to=191.5528u
meas tran v_src_max  max v(xdut.xcore.xin.x1_src) from=100u to=200u
meas tran v_drn_max  max v(xdut.xcore.xin.x1_d1)  from=100u to=200u
meas tran v_out_max  max v(outp)                  from=100u to=200u
meas tran v_vddl_max max v(xdut.vddl)             from=100u to=200u
let span = 91.5528u
let i_pd_na        = -1e9 * q_vdd / span
let i_analog_na    = -1e9 * (q_vdda + q_vddb) / span
let i_bias_na      = -1e9 * q_vddb / span
let i_core_na      = -1e9 * q_vdda / span
let i_logic_na     =  1e9 * q_vml / span
let i_switch_na    = -1e9 * (q_vddp + q_vml) / span
let i_ibias_pin_na =  1e9 * q_ib / span
let i_inp_na       =  1e9 * q_inp / span
let i_inn_na       =  1e9 * q_inn / span
let well_margin_mv = 1000 * (0.45 - v_src_max)
print i_pd_na i_analog_na i_bias_na i_core_na i_logic_na i_switch_na i_ibias_pin_na i_inp_na i_inn_na v_src_max v_drn_max v_out_max v_vddl_max well_margin_mv
.endc
.end
