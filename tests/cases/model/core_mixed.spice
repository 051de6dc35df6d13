* core_mixed.spice : bp capacitor units of two sizes
.subckt nelba_bpf outp outn lpp lpn vss
XCb1  outp outn cap_cmim w=20u l=30u
XCb2  outn outp cap_cmim w=20u l=20u
XCl1  lpp  lpn  cap_cmim w=20u l=30u
.ends nelba_bpf
