* pd.sp : power-down supply current, inputs held at 0.45 V

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
.param vsup = {vdd}
.param tclk = 30.5176u
Vdd    vdd    0      {vsup}
* PTAT reference, 100 nA at 27 C, delivered by a kit PMOS mirror from vdd as
* the chip's reference would be; its diode sits on a supply of its own
Vrs    vrs    0      {vsup}
Bref   pgr    0      I = 100n * (temper + 273.15) / 300.15
XPr1   pgr    pgr    vrs    vrs    sg13_lv_pmos w=2u l=8u
XPr2   ibias  pgr    vdd    vdd    sg13_lv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* Clock running, enable low, four units selected
* ------------------------------------------------------------------------------
Vclk   clks   0      pulse(0 {vsup} 5u 10n 10n {tclk / 2 - 10n} {tclk})
Ven    ens    0      0
Vu0    u0s    0      0
Vu1    u1s    0      {vsup}
Rclk   clks   clk    1k
Ren    ens    en     1k
Ru0    u0s    units0 1k
Ru1    u1s    units1 1k

* ------------------------------------------------------------------------------
* Driving stage holding the input wells
* ------------------------------------------------------------------------------
Vin    vin    0      0.45
Rsp    vin    inp    10k
Rsn    vin    inn    10k

* ------------------------------------------------------------------------------
* Macro, next section's input as load
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top
XCp    outp   0      cap_cmim w=25.8u l=25.8u
XCn    outn   0      cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Same blocks on split supplies, for the shares
* ------------------------------------------------------------------------------
* The macro is wired again from its blocks so that the logic, the analog
* blocks, the reference pin and the inputs each carry their own ammeter.
Vdda   vdda   0      {vsup}
Vddl   vddl   0      {vsup}
Vrs2   vrs2   0      {vsup}
Bref2  pgr2   0      I = 100n * (temper + 273.15) / 300.15
XPr3   pgr2   pgr2   vrs2   vrs2   sg13_lv_pmos w=2u l=8u
XPr4   ibsrc  pgr2   vdda   vdda   sg13_lv_pmos w=2u l=8u
Vaib   ibsrc  ibias2 0
Vin2   vin2   0      0.45
Vainp  vin2   vinp2  0
Vainn  vin2   vinn2  0
Rsp2   vinp2  inp2   10k
Rsn2   vinn2  inn2   10k
Xctrl2 clk en units0 units1 pd2 hold2 u22 u342 rdy2 vddl 0        nelba_ctrl
Xbias2 ibias2 pd2 vbp2 vbn2 vgb2 vcm2 vdda 0                      nelba_bias
Xcore2 inp2 inn2 outp2 outn2 lpp2 lpn2 outp2 outn2 lpp2 lpn2 vcm2 vbp2 vbn2
+      vgb2 u22 u342 hold2 pd2 vdda 0                             nelba_bpf
XCp2   outp2  0      cap_cmim w=25.8u l=25.8u
XCn2   outn2  0      cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save i(vdd) i(vdda) i(vddl) i(vaib) i(vainp) i(vainn) v(xdut.xcore.xin.x1.src) v(xdut.xcore.xin.x1.d1) v(xdut.xcore.xin.x1.m1) v(outp) v(vcm)
tran 0.2u 200u 0 0.5u

* averages over three clock periods after the clamps have settled
meas tran q_vdd  integ i(vdd)   from=100u to=191.5528u
meas tran q_vdda integ i(vdda)  from=100u to=191.5528u
meas tran q_vddl integ i(vddl)  from=100u to=191.5528u
meas tran q_ib   integ i(vaib)  from=100u to=191.5528u
meas tran q_inp  integ i(vainp) from=100u to=191.5528u
meas tran q_inn  integ i(vainn) from=100u to=191.5528u
meas tran v_src_max  max v(xdut.xcore.xin.x1.src) from=100u to=200u
meas tran v_drn_max  max v(xdut.xcore.xin.x1.d1)  from=100u to=200u
meas tran v_out_max  max v(outp)                  from=100u to=200u
let span = 91.5528u
let i_pd_na        = -1e9 * q_vdd / span
let i_analog_na    = -1e9 * q_vdda / span
let i_logic_na     = -1e9 * q_vddl / span
let i_ibias_pin_na =  1e9 * q_ib / span
let i_inp_na       =  1e9 * q_inp / span
let i_inn_na       =  1e9 * q_inn / span
let well_margin_mv = 1000 * (0.45 - v_src_max)
print i_pd_na i_analog_na i_logic_na i_ibias_pin_na i_inp_na i_inn_na v_src_max v_drn_max v_out_max well_margin_mv
.endc
.end
