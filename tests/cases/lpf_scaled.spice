** filter with distinct values, in the layout xschem writes
.subckt lpf vctrl1 vctrl vss
*.PININFO vctrl1:B vctrl:B vss:B
C2 vctrl1 vss {0.8p*cap_scale} m=1
R1 vctrl1 nz {4k*res_scale} m=1
C1 nz vss {40p*cap_scale} m=1
R3 vctrl vctrl1 {12k*res_scale} m=1
C3 vctrl vss 0.2p m=1
Cw1 vctrl1 vss {1f*cap_scale*wire_scale} m=1
Cw2 nz vss {0.15f*cap_scale*wire_scale} m=1
Cw3 vss vctrl {1f*cap_scale*wire_scale} m=1
.ends
.subckt other a b vss
R1 a b 1k
.ends
