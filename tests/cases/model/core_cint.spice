* core_cint.spice : bp and lp capacitors as instances of a capacitor cell
.subckt pair_cap p n vss
XC1  p  n  cap_cmim w=20u l=30u
XC2  n  p  cap_cmim w=20u l=30u
XCg  p  vss cap_cmim w=5u l=5u
.ends pair_cap
.subckt nelba_bpf inp inn outp outn lpp lpn sbpp sbpn slpp slpn vss
Xb1   outp outn vss  pair_cap
Xb2   outn outp vss  pair_cap
Xb3   outp outn
+     vss  pair_cap
Xl1   lpp  lpn  vss  pair_cap
Xl2   lpp  lpn  vss  pair_cap
Xin   inp  inn  vss  pair_cap
Cwbp  outp vss 100f
Cwbn  outn vss 100f
Cwlp  lpp  vss 40f
Cwln  lpn  vss 40f
.ends nelba_bpf
