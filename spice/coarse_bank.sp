.subckt coarse_bank node b0 b1 b2 b3 b4 vdd vss
Nc0 b0 node b0 vss nmos_slvt l=150n nfin=48 $ long gate, the inverted channel outweighs the overlap about 6 to 1 for an all-on to all-off ratio above 3.6
Nc1 b1 node b1 vss nmos_slvt l=150n nfin=96 $ binary weight
Nc2 b2 node b2 vss nmos_slvt l=150n nfin=192 $ binary weight
Nc3 b3 node b3 vss nmos_slvt l=150n nfin=384 $ binary weight
Nc4 b4 node b4 vss nmos_slvt l=150n nfin=768 $ binary weight
.ends
