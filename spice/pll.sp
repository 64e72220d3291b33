.subckt pll ref early d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 r0 r1 r2 r3 r4 mmd_rst fb count out vdd vss
xdco d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 out vdd vss dco

* spine input, until the spine is built
xspine out spine1 vdd vss spine_segment

xmmd out r0 r1 r2 r3 r4 mmd_rst div count vdd vss mmd
xfbretime div out fb vdd vss fb_retime
xrefretime ref refq vdd vss ref_retime
xbbpd refq fb early vdd vss bbpd
.ends
