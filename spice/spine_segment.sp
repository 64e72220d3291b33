.subckt spine_segment in out vdd vss dvtp=0 dvtn=0
* offsets come in per instance, since one written here would repeat in every segment of every copy
Np out in vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvtp} $ drives 1.5 fF of segment and the next repeater in about 7 ps at tt
Nn out in vss vss nmos_lvt l=20n nfin=5 delvtrand={dvtn} $ one fin fewer than the pmos to centre the switching point
cseg out vss {1.5f*cap_scale*wire_scale} $ the segment's wire, carried once
.ends
