.subckt fb_retime d clk q vdd vss
* sample while clk is low
Nps x d vdd vdd pmos_lvt l=20n nfin=2 $ recharges a within a 100 ps low phase at ss_hot
Npc a clk x vdd pmos_lvt l=20n nfin=2 $ same as the data pmos, so the stack splits evenly
Nnd a d vss vss nmos_lvt l=20n nfin=1 $ only has to discharge a before the next edge

* precharged stage
Npp b clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges b and the output stage gates in half a 5 GHz cycle
Nna b a y vss nmos_lvt l=20n nfin=3 $ wide stack so b falls before the output stage glitches q
Nnc y clk vss vss nmos_lvt l=20n nfin=3 $ same width as its partner in the stack
Nnr b vss vss vss nmos_lvt l=20n nfin=1 $ held off, keeps the load of the reset device in ref_retime

* clocked output stage
Npo qb b vdd vdd pmos_lvt l=20n nfin=2 $ raises qb when b falls
Nno qb clk z vss nmos_lvt l=20n nfin=3 $ clock on top, so z is already low and the rising q path is one node
Nnb z b vss vss nmos_lvt l=20n nfin=3 $ same width as the clocked device above
Npk qb q k vdd pmos_rvt l=20n nfin=1 $ holds qb at the supply while clk is low, so every edge starts from the same level
Npj k q vdd vdd pmos_rvt l=20n nfin=1 $ stacked to halve the keeper, which the output stage must overcome

* output buffer
Npq q qb vdd vdd pmos_lvt l=20n nfin=4 $ drives the detector input and the tap in about 6 ps
Nnq q qb vss vss nmos_lvt l=20n nfin=3 $ a fin fewer than the pmos to centre the threshold
Npt t q vdd vdd pmos_lvt l=20n nfin=1 $ same load as the reset tap of ref_retime
Nnt t q vss vss nmos_lvt l=20n nfin=1 $ same load as the reset tap of ref_retime

cx x vss {0.15f*cap_scale*wire_scale}
ca a vss {0.15f*cap_scale*wire_scale}
cb b vss {0.15f*cap_scale*wire_scale}
cy y vss {0.15f*cap_scale*wire_scale}
cqb qb vss {0.15f*cap_scale*wire_scale}
cz z vss {0.15f*cap_scale*wire_scale}
ck k vss {0.15f*cap_scale*wire_scale}
cq q vss {0.15f*cap_scale*wire_scale}
ct t vss {0.15f*cap_scale*wire_scale}
.ends
