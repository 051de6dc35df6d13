* ==============================================================================
* nelba_cint.spice : integrating capacitor, two anti-parallel halves
* ==============================================================================

* Eight equal cap_cmim units, four with the top plate on p and four on n, so
* that each port carries half of the bottom-plate parasitic. vss is the
* guard ring under and around the array; the plates' capacitance to it comes
* from extraction.

.subckt nelba_cint p n vss
XC1  p  n  cap_cmim w=54.2u l=54.2u    $ 4.42 pF a unit, 35.4 pF in all with the plates' wiring: f0 centred in its window
XC2  n  p  cap_cmim w=54.2u l=54.2u
XC3  p  n  cap_cmim w=54.2u l=54.2u
XC4  n  p  cap_cmim w=54.2u l=54.2u
XC5  p  n  cap_cmim w=54.2u l=54.2u
XC6  n  p  cap_cmim w=54.2u l=54.2u
XC7  p  n  cap_cmim w=54.2u l=54.2u
XC8  n  p  cap_cmim w=54.2u l=54.2u
.ends nelba_cint
