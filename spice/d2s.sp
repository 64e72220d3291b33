.subckt d2s inp inn out vdd vss

* input inverters with a cross-coupled pair
Npa a inp vdd vdd pmos_lvt l=20n nfin=4 $ small load on the ring node
Nna a inp vss vss nmos_lvt l=20n nfin=5 $ strong nmos pulls the trip point toward the middle of the ring swing
Npb b inn vdd vdd pmos_lvt l=20n nfin=4 $ as Npa
Nnb b inn vss vss nmos_lvt l=20n nfin=5 $ as Nna
Npxa a b vdd vdd pmos_lvt l=20n nfin=2 $ half the input drive, aligns the crossings of a and b
Nnxa a b vss vss nmos_lvt l=20n nfin=2 $ as Npxa
Npxb b a vdd vdd pmos_lvt l=20n nfin=2 $ as Npxa
Nnxb b a vss vss nmos_lvt l=20n nfin=2 $ as Npxa

* output stage and its matching dummy
Npo out a vdd vdd pmos_lvt l=20n nfin=8 $ drives the divider, retime flop and spine segment clocks
Nno out a vss vss nmos_lvt l=20n nfin=7 $ one fin fewer than the pmos centres the switching point
Npd spare b vdd vdd pmos_lvt l=20n nfin=8 $ loads b like a so both halves switch alike
Nnd spare b vss vss nmos_lvt l=20n nfin=7 $ as Nno

ca a vss {0.15f*cap_scale*wire_scale}
cb b vss {0.15f*cap_scale*wire_scale}
cout out vss {0.15f*cap_scale*wire_scale}
cspare spare vss {0.15f*cap_scale*wire_scale}
.ends
