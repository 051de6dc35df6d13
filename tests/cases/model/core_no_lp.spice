* core_no_lp.spice : no capacitor across lp
.subckt nelba_bpf outp outn lpp lpn vss
XCb1  outp outn cap_cmim w=20u l=30u
.ends nelba_bpf
