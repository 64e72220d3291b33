.subckt bank_driver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss

Npb0 qb0 d0 vdd vdd pmos_lvt l=20n nfin=6 $ drives the complement line of eight banks and the second inverter
Nnb0 qb0 d0 vss vss nmos_lvt l=20n nfin=6 $ equal to the pmos, the lines settle within a reference cycle
Npt0 q0 qb0 vdd vdd pmos_lvt l=20n nfin=6 $ holds the true line against the ring's coupling through eight banks
Nnt0 q0 qb0 vss vss nmos_lvt l=20n nfin=6 $ as the pmos

Npb1 qb1 d1 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb1 qb1 d1 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt1 q1 qb1 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt1 q1 qb1 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb2 qb2 d2 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb2 qb2 d2 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt2 q2 qb2 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt2 q2 qb2 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb3 qb3 d3 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb3 qb3 d3 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt3 q3 qb3 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt3 q3 qb3 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb4 qb4 d4 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb4 qb4 d4 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt4 q4 qb4 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt4 q4 qb4 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb5 qb5 d5 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb5 qb5 d5 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt5 q5 qb5 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt5 q5 qb5 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb6 qb6 d6 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb6 qb6 d6 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt6 q6 qb6 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt6 q6 qb6 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb7 qb7 d7 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb7 qb7 d7 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt7 q7 qb7 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt7 q7 qb7 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb8 qb8 d8 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb8 qb8 d8 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt8 q8 qb8 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt8 q8 qb8 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb9 qb9 d9 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb9 qb9 d9 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt9 q9 qb9 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt9 q9 qb9 vss vss nmos_lvt l=20n nfin=6 $ as line 0

Npb10 qb10 d10 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnb10 qb10 d10 vss vss nmos_lvt l=20n nfin=6 $ as line 0
Npt10 q10 qb10 vdd vdd pmos_lvt l=20n nfin=6 $ as line 0
Nnt10 q10 qb10 vss vss nmos_lvt l=20n nfin=6 $ as line 0

cd0 d0 vss {0.15f*cap_scale*wire_scale}
cd1 d1 vss {0.15f*cap_scale*wire_scale}
cd2 d2 vss {0.15f*cap_scale*wire_scale}
cd3 d3 vss {0.15f*cap_scale*wire_scale}
cd4 d4 vss {0.15f*cap_scale*wire_scale}
cd5 d5 vss {0.15f*cap_scale*wire_scale}
cd6 d6 vss {0.15f*cap_scale*wire_scale}
cd7 d7 vss {0.15f*cap_scale*wire_scale}
cd8 d8 vss {0.15f*cap_scale*wire_scale}
cd9 d9 vss {0.15f*cap_scale*wire_scale}
cd10 d10 vss {0.15f*cap_scale*wire_scale}
cq0 q0 vss {0.15f*cap_scale*wire_scale}
cq1 q1 vss {0.15f*cap_scale*wire_scale}
cq2 q2 vss {0.15f*cap_scale*wire_scale}
cq3 q3 vss {0.15f*cap_scale*wire_scale}
cq4 q4 vss {0.15f*cap_scale*wire_scale}
cq5 q5 vss {0.15f*cap_scale*wire_scale}
cq6 q6 vss {0.15f*cap_scale*wire_scale}
cq7 q7 vss {0.15f*cap_scale*wire_scale}
cq8 q8 vss {0.15f*cap_scale*wire_scale}
cq9 q9 vss {0.15f*cap_scale*wire_scale}
cq10 q10 vss {0.15f*cap_scale*wire_scale}
cqb0 qb0 vss {0.15f*cap_scale*wire_scale}
cqb1 qb1 vss {0.15f*cap_scale*wire_scale}
cqb2 qb2 vss {0.15f*cap_scale*wire_scale}
cqb3 qb3 vss {0.15f*cap_scale*wire_scale}
cqb4 qb4 vss {0.15f*cap_scale*wire_scale}
cqb5 qb5 vss {0.15f*cap_scale*wire_scale}
cqb6 qb6 vss {0.15f*cap_scale*wire_scale}
cqb7 qb7 vss {0.15f*cap_scale*wire_scale}
cqb8 qb8 vss {0.15f*cap_scale*wire_scale}
cqb9 qb9 vss {0.15f*cap_scale*wire_scale}
cqb10 qb10 vss {0.15f*cap_scale*wire_scale}
.ends
