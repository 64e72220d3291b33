.subckt dco d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 out vdd vss bias_start
xbias vring vdd vss bias_start bias
xring p1 p2 p3 p4 n1 n2 n3 n4 vring vss ring
xdriver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss bank_driver
xout p1 n1 out vdd vss d2s

xcoarsep1 p1 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsep2 p2 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsep3 p3 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsep4 p4 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsen1 n1 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsen2 n2 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsen3 n3 q0 q1 q2 q3 q4 vdd vss coarse_bank
xcoarsen4 n4 q0 q1 q2 q3 q4 vdd vss coarse_bank
xfinep1 p1 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinep2 p2 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinep3 p3 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinep4 p4 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinen1 n1 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinen2 n2 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinen3 n3 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
xfinen4 n4 q5 q6 q7 q8 q9 q10 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss fine_bank
.ends
