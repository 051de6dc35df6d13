* cint_mixed.spice : a capacitor cell with units of two sizes
.subckt pair_cap p n vss
XC1  p  n  cap_cmim w=20u l=30u
XC2  n  p  cap_cmim w=20u l=20u
.ends pair_cap
.subckt nelba_bpf outp outn lpp lpn vss
Xb1   outp outn vss  pair_cap
Xl1   lpp  lpn  vss  pair_cap
.ends nelba_bpf
