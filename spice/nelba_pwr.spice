* ==============================================================================
* nelba_pwr.spice : power-down, logic supply switch, reset and isolation
* ==============================================================================

* Every device on vdd is thick oxide, so that the always-on part leaks a few pA
* at ff, 70 C and tolerates the logic's outputs at any level while vddl is off.
* The logic's outputs arrive as logic_hold, logic_u2, logic_u34 and logic_rdy.

.subckt nelba_pwr en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+ hold u2 u34 rdy vdd vss

* en inverter and unit 1 select
XMep  pd   en   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u     $ 2 uA at ss, 0.9 V: pd rises within 0.1 us
XMen  pd   en   vss  vss  sg13_hv_nmos w=1u   l=0.45u    $ 100 fF of pd gates in the bias block and clamps
XMup  u1   pd   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u     $ unit 1 switches of four transconductors
XMun  u1   pd   vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* logic header and decoupling
XMhd  vddl pd   vdd  vdd  sg13_hv_pmos w=20u  l=0.4u  ng=4 $ vddl within 1 % 70 ns after en at ss; 0.16 nA off at ff, 70 C
XCl   vddl vss  cap_cmim w=25.8u l=25.8u                 $ 1 pF holds vddl within 10 mV over a clk edge

* reset delay
* The ramp current comes from a long thin-oxide channel on vddl, so the delay
* starts only once vddl is up and spreads about 2:1 over the corners, where a
* thick-oxide source would spread tenfold.
XMr1  dly1 pd   vddl vddl sg13_lv_pmos w=0.3u l=40u     $ 160 um in four: D = 16.5 us at ss, 7.7 us at ff, drawn
XMr2  dly2 pd   dly1 vddl sg13_lv_pmos w=0.3u l=40u
XMr3  dly3 pd   dly2 vddl sg13_lv_pmos w=0.3u l=40u
XMr4  dly  pd   dly3 vddl sg13_lv_pmos w=0.3u l=40u
XCd   dly  vss  cap_cmim w=18u l=18u                     $ 0.5 pF: the drawn chain adds about 0.3 us a fF on dlyb at ss
XMrd  dly  pd   vss  vss  sg13_hv_nmos w=0.3u l=0.45u    $ empties the ramp in 0.3 us at pd

* threshold and reset
* The ramp crosses the first inverter over microseconds, so two more stages
* square the edge before it reaches the flip-flops' reset.
XMtp  dlyb dly  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u     $ trips near vdd/2
XMtn  dlyb dly  vss  vss  sg13_hv_nmos w=0.3u l=2u
XMt2p dlyc dlyb vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u
XMt2n dlyc dlyb vss  vss  sg13_hv_nmos w=0.3u l=0.45u
XMt3p dlyd dlyc vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u
XMt3n dlyd dlyc vss  vss  sg13_hv_nmos w=0.3u l=0.45u
XMsp1 rsm  pd   vdd  vdd  sg13_hv_pmos w=1u   l=0.4u     $ rst_n = NOR(pd, dlyd): pd resets at once
XMsp2 rst_n dlyd rsm vdd  sg13_hv_pmos w=1u   l=0.4u
XMsn1 rst_n pd  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMsn2 rst_n dlyd vss vss  sg13_hv_nmos w=0.5u l=0.45u
XMip  iso  rst_n vdd vdd  sg13_hv_pmos w=0.5u l=0.4u
XMin  iso  rst_n vss vss  sg13_hv_nmos w=0.3u l=0.45u

* isolation
* hold = logic_hold or iso; u2, u34 and rdy = logic output and rst_n.
XMhp1 hm1  logic_hold vdd vdd sg13_hv_pmos w=1u l=0.4u
XMhp2 holdn iso hm1 vdd   sg13_hv_pmos w=1u   l=0.4u
XMhn1 holdn logic_hold vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhn2 holdn iso vss vss   sg13_hv_nmos w=0.5u l=0.45u
XMho  hold holdn vdd vdd  sg13_hv_pmos w=1u   l=0.4u
XMhoo hold holdn vss vss  sg13_hv_nmos w=0.5u l=0.45u

XMap1 u2n  logic_u2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMap2 u2n  rst_n vdd vdd  sg13_hv_pmos w=0.5u l=0.4u
XMan1 u2n  logic_u2 am1 vss sg13_hv_nmos w=1u l=0.45u    $ series pair, wide for the ss corner
XMan2 am1  rst_n vss vss  sg13_hv_nmos w=1u   l=0.45u
XMao  u2   u2n  vdd  vdd  sg13_hv_pmos w=1u   l=0.4u     $ 60 fF of unit 2 switches
XMaoo u2   u2n  vss  vss  sg13_hv_nmos w=0.5u l=0.45u

XMbp1 u34n logic_u34 vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMbp2 u34n rst_n vdd vdd  sg13_hv_pmos w=0.5u l=0.4u
XMbn1 u34n logic_u34 bm1 vss sg13_hv_nmos w=1u l=0.45u
XMbn2 bm1  rst_n vss vss  sg13_hv_nmos w=1u   l=0.45u
XMbo  u34  u34n vdd  vdd  sg13_hv_pmos w=2u   l=0.4u     $ 120 fF of unit 3 and 4 switches
XMboo u34  u34n vss  vss  sg13_hv_nmos w=1u   l=0.45u

XMcp1 rdyn logic_rdy vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMcp2 rdyn rst_n vdd vdd  sg13_hv_pmos w=0.5u l=0.4u
XMcn1 rdyn logic_rdy cm1 vss sg13_hv_nmos w=1u l=0.45u
XMcn2 cm1  rst_n vss vss  sg13_hv_nmos w=1u   l=0.45u
XMco  rdy  rdyn vdd  vdd  sg13_hv_pmos w=1u   l=0.4u
XMcoo rdy  rdyn vss  vss  sg13_hv_nmos w=0.5u l=0.45u

.ends nelba_pwr
