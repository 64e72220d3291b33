.subckt spine_segment in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=6 $ drives 1.5 fF of segment and the next repeater in about 8 ps
Nn out in vss vss nmos_lvt l=20n nfin=5 $ one fin fewer than the pmos to centre the switching point
cseg out vss {1.5f*cap_scale*wire_scale}
.ends
