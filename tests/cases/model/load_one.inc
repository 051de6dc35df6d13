* load_one.inc : a load on outp only
XCp    outp   0      cap_cmim w=25.8u l=25.8u
