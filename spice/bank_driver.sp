.subckt bank_driver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss

* band lines, scaled with their bank load so every bit switches within about 0.3 ns
Npb0 qb0 d0 vdd vdd pmos_lvt l=20n nfin=1 $ only drives the second inverter, the banks hang on q alone
Nnb0 qb0 d0 vss vss nmos_lvt l=20n nfin=1 $ as the pmos
Npt0 q0 qb0 vdd vdd pmos_lvt l=20n nfin=1 $ turns off the b0 capacitors of eight nodes
Nnt0 q0 qb0 vss vss nmos_lvt l=20n nfin=3 $ twice the pmos, a capacitor turns on only near 0 V but off already near 0.2 V
Npb1 qb1 d1 vdd vdd pmos_lvt l=20n nfin=1 $ a quarter of the second inverter
Nnb1 qb1 d1 vss vss nmos_lvt l=20n nfin=1 $ as the pmos
Npt1 q1 qb1 vdd vdd pmos_lvt l=20n nfin=3 $ binary weight
Nnt1 q1 qb1 vss vss nmos_lvt l=20n nfin=6 $ binary weight
Npb2 qb2 d2 vdd vdd pmos_lvt l=20n nfin=3 $ a quarter of the second inverter
Nnb2 qb2 d2 vss vss nmos_lvt l=20n nfin=3 $ as the pmos
Npt2 q2 qb2 vdd vdd pmos_lvt l=20n nfin=6 $ binary weight
Nnt2 q2 qb2 vss vss nmos_lvt l=20n nfin=12 $ binary weight
Npb3 qb3 d3 vdd vdd pmos_lvt l=20n nfin=6 $ a quarter of the second inverter
Nnb3 qb3 d3 vss vss nmos_lvt l=20n nfin=6 $ as the pmos
Npt3 q3 qb3 vdd vdd pmos_lvt l=20n nfin=12 $ binary weight
Nnt3 q3 qb3 vss vss nmos_lvt l=20n nfin=24 $ binary weight
Npb4 qb4 d4 vdd vdd pmos_lvt l=20n nfin=12 $ a quarter of the second inverter
Nnb4 qb4 d4 vss vss nmos_lvt l=20n nfin=12 $ as the pmos
Npt4 q4 qb4 vdd vdd pmos_lvt l=20n nfin=24 $ binary weight
Nnt4 q4 qb4 vss vss nmos_lvt l=20n nfin=48 $ binary weight

* fine lines, binary weighted so a carry switches every bit at one speed
Npb5 qb5 d5 vdd vdd pmos_lvt l=20n nfin=1 $ drives the pmos varactors of eight nodes and the second inverter
Nnb5 qb5 d5 vss vss nmos_lvt l=20n nfin=1 $ as the pmos
Npt5 q5 qb5 vdd vdd pmos_lvt l=20n nfin=1 $ drives the nmos varactors of eight nodes
Nnt5 q5 qb5 vss vss nmos_lvt l=20n nfin=1 $ as the pmos
Npb6 qb6 d6 vdd vdd pmos_lvt l=20n nfin=2 $ binary weight
Nnb6 qb6 d6 vss vss nmos_lvt l=20n nfin=2 $ as the pmos
Npt6 q6 qb6 vdd vdd pmos_lvt l=20n nfin=2 $ binary weight
Nnt6 q6 qb6 vss vss nmos_lvt l=20n nfin=2 $ as the pmos
Npb7 qb7 d7 vdd vdd pmos_lvt l=20n nfin=4 $ binary weight
Nnb7 qb7 d7 vss vss nmos_lvt l=20n nfin=4 $ as the pmos
Npt7 q7 qb7 vdd vdd pmos_lvt l=20n nfin=4 $ binary weight
Nnt7 q7 qb7 vss vss nmos_lvt l=20n nfin=4 $ as the pmos
Npb8 qb8 d8 vdd vdd pmos_lvt l=20n nfin=8 $ binary weight
Nnb8 qb8 d8 vss vss nmos_lvt l=20n nfin=8 $ as the pmos
Npt8 q8 qb8 vdd vdd pmos_lvt l=20n nfin=8 $ binary weight
Nnt8 q8 qb8 vss vss nmos_lvt l=20n nfin=8 $ as the pmos
Npb9 qb9 d9 vdd vdd pmos_lvt l=20n nfin=16 $ binary weight
Nnb9 qb9 d9 vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Npt9 q9 qb9 vdd vdd pmos_lvt l=20n nfin=16 $ binary weight
Nnt9 q9 qb9 vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Npb10 qb10 d10 vdd vdd pmos_lvt l=20n nfin=32 $ binary weight
Nnb10 qb10 d10 vss vss nmos_lvt l=20n nfin=32 $ as the pmos
Npt10 q10 qb10 vdd vdd pmos_lvt l=20n nfin=32 $ binary weight
Nnt10 q10 qb10 vss vss nmos_lvt l=20n nfin=32 $ as the pmos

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
