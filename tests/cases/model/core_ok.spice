* core_ok.spice : filter core with six bp and four lp capacitor units
.subckt other a b
XCx a b cap_cmim w=10u l=10u
.ends other
.subckt nelba_bpf inp inn outp outn lpp lpn sbpp sbpn slpp slpn vss
XCb1  outp outn cap_cmim w=20u l=30u
XCb2  outn outp cap_cmim w=20u l=30u
XCb3  outp outn cap_cmim w=20u l=30u
XCb4  outn outp cap_cmim w=20u l=30u
XCb5  outp outn cap_cmim w=20u l=30u
XCb6  outp outn
+     cap_cmim w=20u l=30u
XCl1  lpp  lpn  cap_cmim w=20u l=30u
XCl2  lpn  lpp  cap_cmim w=20u l=30u
XCl3  lpp  lpn  cap_cmim w=20u l=30u   $ third
XCl4  lpn  lpp  cap_cmim w=20u l=30u
XCin  inp  inn  cap_cmim w=5u  l=5u
Cwbp  outp vss 100f
Cwbn  outn vss 100f
Cwlp  lpp  vss 40f
Cwln  lpn  vss 40f
.ends nelba_bpf
