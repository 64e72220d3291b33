.subckt pll ref early d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 r0 r1 r2 r3 r4 mmd_rst fb count out vdd vss bias_start
xdco d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 drive vdd vss bias_start dco

* spine, and the return line that brings the spine end back to the divider
xspine drive out vdd vss spine
xreturn out returned vdd vss spine

xmmd returned r0 r1 r2 r3 r4 mmd_rst div count vdd vss mmd
xfbretime div returned fb vdd vss fb_retime
xreference ref refq vdd vss reference_path
xbbpd refq fb early vdd vss bbpd
.ends
