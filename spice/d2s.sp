.subckt d2s inp inn out vdd vss

* ac-coupled inputs, each inverter biased at its own trip point
ccoupla inp ga {10f*cap_scale} $ passes the ring swing whatever its common mode
ccouplb inn gb {10f*cap_scale} $ as ccoupla
rfeeda a ga {200k*res_scale} $ holds the average of a at the trip point, so the duty stays near 50%
rfeedb b gb {200k*res_scale} $ as rfeeda
Npa a ga vdd vdd pmos_lvt l=20n nfin=3 $ small load behind the coupling capacitor
Nna a ga vss vss nmos_lvt l=20n nfin=3 $ as the pmos
Npb b gb vdd vdd pmos_lvt l=20n nfin=3 $ as Npa
Nnb b gb vss vss nmos_lvt l=20n nfin=3 $ as Npa

* cross-coupled pair aligns the crossings of a and b
Npxa a b vdd vdd pmos_lvt l=20n nfin=1 $ a third of the input drive
Nnxa a b vss vss nmos_lvt l=20n nfin=1 $ as Npxa
Npxb b a vdd vdd pmos_lvt l=20n nfin=1 $ as Npxa
Nnxb b a vss vss nmos_lvt l=20n nfin=1 $ as Npxa

* output stage and its matching dummy
Npo out a vdd vdd pmos_lvt l=20n nfin=8 $ drives the divider, retime flop and spine segment clocks
Nno out a vss vss nmos_lvt l=20n nfin=8 $ as the pmos
Npd spare b vdd vdd pmos_lvt l=20n nfin=8 $ loads b like a so both halves switch alike
Nnd spare b vss vss nmos_lvt l=20n nfin=8 $ as Nno
Npl load spare vdd vdd pmos_lvt l=20n nfin=6 $ copy of the spine's first repeater, so spare swings like out
Nnl load spare vss vss nmos_lvt l=20n nfin=5 $ as Npl
cseg load vss {1.5f*cap_scale*wire_scale} $ the repeater's segment

cga ga vss {0.15f*cap_scale*wire_scale}
cgb gb vss {0.15f*cap_scale*wire_scale}
ca a vss {0.15f*cap_scale*wire_scale}
cb b vss {0.15f*cap_scale*wire_scale}
cout out vss {0.15f*cap_scale*wire_scale}
cspare spare vss {0.15f*cap_scale*wire_scale}
.ends
