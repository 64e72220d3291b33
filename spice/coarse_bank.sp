.subckt coarse_bank node b0 b1 b2 b3 b4 vdd vss
Nc0 b0 node b0 vss nmos_slvt l=100n nfin=112 $ long gate, the inverted channel outweighs the fixed overlap several times over
Nc1 b1 node b1 vss nmos_slvt l=100n nfin=224 $ binary weight
Nc2 b2 node b2 vss nmos_slvt l=100n nfin=448 $ binary weight
Nc3 b3 node b3 vss nmos_slvt l=100n nfin=896 $ binary weight
Nc4 b4 node b4 vss nmos_slvt l=100n nfin=1792 $ binary weight
.ends
