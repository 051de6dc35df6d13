* load_ok.inc : one load capacitor on each output
XCp    outp   0      cap_cmim w=25.8u l=25.8u
XCn    outn   0      cap_cmim w=25.8u l=25.8u
XCx    other  0      cap_cmim w=5u l=5u
