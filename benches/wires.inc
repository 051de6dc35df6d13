* ==============================================================================
* wires.inc : routing estimates between the core's leaves
* ==============================================================================
* About 50 fF a node for the straps between the transconductors and the
* capacitors. They stay outside spice/nelba_bpf.spice, whose cell LVS
* compares with the drawn macro. The plates' own capacitance to substrate is
* in the extracted nelba_cint, and the whole macro's routing is extracted in
* signoff/nelba_top.toml. The decks of the whole macro carry no estimate,
* because lp is inside it; 50 fF is 0.14 % of the integrating capacitor.

Cwbp   outp   0      50f
Cwbn   outn   0      50f
Cwlp   lpp    0      50f
Cwln   lpn    0      50f
