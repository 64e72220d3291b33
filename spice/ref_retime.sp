.subckt ref_retime clk q vdd vss
* data tied high, and the flop clears itself through b, so q is a pulse that rises with fb_retime's clock-to-q
Nps x vdd vdd vdd pmos_lvt l=20n nfin=2 $ as in fb_retime
Npc a clk x vdd pmos_lvt l=20n nfin=2 $ as in fb_retime
Nnd a vdd vss vss nmos_lvt l=20n nfin=1 $ as in fb_retime, holds a low

* precharged stage
Npp b clk vdd vdd pmos_lvt l=20n nfin=2 $ as in fb_retime
Nna b a y vss nmos_lvt l=20n nfin=3 $ as in fb_retime
Nnc y clk vss vss nmos_lvt l=20n nfin=3 $ as in fb_retime
Nnr b rst vss vss nmos_lvt l=20n nfin=1 $ pulls b low to end the pulse, b then stays low until clk falls

* clocked output stage
Npo qb b vdd vdd pmos_lvt l=20n nfin=2 $ as in fb_retime
Nno qb clk z vss nmos_lvt l=20n nfin=3 $ as in fb_retime
Nnb z b vss vss nmos_lvt l=20n nfin=3 $ as in fb_retime
Npk qb q k vdd pmos_rvt l=20n nfin=1 $ as in fb_retime
Npj k q vdd vdd pmos_rvt l=20n nfin=1 $ as in fb_retime

* output buffer
Npq q qb vdd vdd pmos_lvt l=20n nfin=4 $ as in fb_retime
Nnq q qb vss vss nmos_lvt l=20n nfin=3 $ as in fb_retime

* pulse width delay
Npt t q vdd vdd pmos_lvt l=20n nfin=1 $ as in fb_retime
Nnt t q vss vss nmos_lvt l=20n nfin=1 $ as in fb_retime
Npw1 u t w1 vdd pmos_lvt l=20n nfin=1 $ slow stack charging cw
Npw2 w1 t vdd vdd pmos_lvt l=20n nfin=1 $ slow stack charging cw
Nnw1 u t w2 vss nmos_lvt l=20n nfin=1 $ slow stack discharging cw
Nnw2 w2 t vss vss nmos_lvt l=20n nfin=1 $ slow stack discharging cw
Npv v u vdd vdd pmos_lvt l=20n nfin=1 $ squares the slow ramp
Nnv v u vss vss nmos_lvt l=20n nfin=1 $ squares the slow ramp
Npr rst v vdd vdd pmos_lvt l=20n nfin=1 $ drives the reset gate
Nnrs rst v vss vss nmos_lvt l=20n nfin=1 $ drives the reset gate
cw u vss {18f*cap_scale} $ sets the pulse to about 400 ps at tt

cx x vss {0.15f*cap_scale*wire_scale}
ca a vss {0.15f*cap_scale*wire_scale}
cb b vss {0.15f*cap_scale*wire_scale}
cy y vss {0.15f*cap_scale*wire_scale}
cqb qb vss {0.15f*cap_scale*wire_scale}
cz z vss {0.15f*cap_scale*wire_scale}
ck k vss {0.15f*cap_scale*wire_scale}
cq q vss {0.15f*cap_scale*wire_scale}
ct t vss {0.15f*cap_scale*wire_scale}
cu u vss {0.15f*cap_scale*wire_scale}
cv v vss {0.15f*cap_scale*wire_scale}
crst rst vss {0.15f*cap_scale*wire_scale}
cw1 w1 vss {0.15f*cap_scale*wire_scale}
cw2 w2 vss {0.15f*cap_scale*wire_scale}
.ends
