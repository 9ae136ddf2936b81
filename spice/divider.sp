* divider: two CML and two CMOS 2/3 cells, retimed on the ring clock
.subckt divider ck p0 p1 p2 p3 fb vdd vss
* ring clock split
Xsplit ck ckp ckn vdd vss ck_split
* CML cells
Xcell1 ckp ckn p0 mod2 mod2b out1 out1b mod1 mod1b vbn_cml vdd vss cml_div23
Xshift1p out1 out1b ck2p vbn_cml vdd vss cml2cmos
Xshift1n out1b out1 ck2n vbn_cml vdd vss cml2cmos
Xcell2 ck2p ck2n p1 mod3 mod3b out2 out2b mod2 mod2b vbn_cml vdd vss cml_div23_lp
* CMOS cells
Xshift2 out2 out2b ck3 vbn_cml vdd vss cml2cmos
Xcell3 ck3 p2 mod4 mod4b out3 mod3 mod3x vdd vss cmos_div23
Xcell4 out3 p3 vdd vss out4 mod4 mod4b vdd vss cmos_div23
Xshift3 mod3 mod3b vdd vss cmos2cml
* retimer
* fb is cell 1's modulus output after the retimer, not cell 4's output, whose delay spreads
* by more than a ring period over corners and N
Xshift4 mod1 mod1b mod1c vbn_cml vdd vss cml2cmos
Xretime mod1c ckn fb vdd vss retime_ff
* wires between blocks
Cw1 ckp vss {1f*cap_scale*wire_scale}
Cw2 ckn vss {1f*cap_scale*wire_scale}
Cw3 out1 vss {1f*cap_scale*wire_scale}
Cw4 out1b vss {1f*cap_scale*wire_scale}
Cw5 ck2p vss {1f*cap_scale*wire_scale}
Cw6 ck2n vss {1f*cap_scale*wire_scale}
Cw7 mod2b vss {1f*cap_scale*wire_scale}
Cw8 out2b vss {1f*cap_scale*wire_scale}
Cw9 ck3 vss {1f*cap_scale*wire_scale}
Cw10 out3 vss {1f*cap_scale*wire_scale}
Cw11 mod3 vss {1f*cap_scale*wire_scale}
Cw12 mod3b vss {1f*cap_scale*wire_scale}
Cw13 mod4 vss {1f*cap_scale*wire_scale}
Cw14 mod4b vss {1f*cap_scale*wire_scale}
Cw15 mod1b vss {1f*cap_scale*wire_scale}
Cw16 mod1c vss {1f*cap_scale*wire_scale}
Cw17 mod1 vss {1f*cap_scale*wire_scale}
Cw18 mod2 vss {1f*cap_scale*wire_scale}
Cw19 out2 vss {1f*cap_scale*wire_scale}
Cw20 vbn_cml vss {1f*cap_scale*wire_scale}
.ends
