.subckt ring p1 p2 p3 p4 n1 n2 n3 n4 vring vss

* forward chain, crossed from p4 to n1 and from n4 to p1
Npf1 p2 p1 vring vring pmos_slvt l=40n nfin=392 $ twice minimum length for flicker noise, wide enough to hold the band against the bank load
Nnf1 p2 p1 vss vss nmos_slvt l=40n nfin=312 $ four fifths of the pmos, trip point near the middle of the vring swing
Npf2 p3 p2 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf2 p3 p2 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf3 p4 p3 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf3 p4 p3 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf4 n1 p4 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf4 n1 p4 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf5 n2 n1 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf5 n2 n1 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf6 n3 n2 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf6 n3 n2 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf7 n4 n3 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf7 n4 n3 vss vss nmos_slvt l=40n nfin=312 $ as stage 1
Npf8 p1 n4 vring vring pmos_slvt l=40n nfin=392 $ as stage 1
Nnf8 p1 n4 vss vss nmos_slvt l=40n nfin=312 $ as stage 1

* latches between each p and n node
Npl1 n1 p1 vring vring pmos_slvt l=40n nfin=235 $ 0.6 of the forward drive, so the state with each p node at its n node is unstable everywhere; at 0.5 the ring rested there at ss, 0.665 V, 125 C with the passives 15% low
Nnl1 n1 p1 vss vss nmos_slvt l=40n nfin=176 $ three quarters of the latch pmos, near the forward ratio
Npl2 p1 n1 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl2 p1 n1 vss vss nmos_slvt l=40n nfin=179 $ 3 extra fins break the p and n symmetry, so the ring never rests at mid-rail after power-up
Npl3 n2 p2 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl3 n2 p2 vss vss nmos_slvt l=40n nfin=176 $ as latch 1
Npl4 p2 n2 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl4 p2 n2 vss vss nmos_slvt l=40n nfin=176 $ as latch 1
Npl5 n3 p3 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl5 n3 p3 vss vss nmos_slvt l=40n nfin=176 $ as latch 1
Npl6 p3 n3 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl6 p3 n3 vss vss nmos_slvt l=40n nfin=176 $ as latch 1
Npl7 n4 p4 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl7 n4 p4 vss vss nmos_slvt l=40n nfin=176 $ as latch 1
Npl8 p4 n4 vring vring pmos_slvt l=40n nfin=235 $ as latch 1
Nnl8 p4 n4 vss vss nmos_slvt l=40n nfin=176 $ as latch 1

cp1 p1 vss {0.15f*cap_scale*wire_scale}
cp2 p2 vss {0.15f*cap_scale*wire_scale}
cp3 p3 vss {0.15f*cap_scale*wire_scale}
cp4 p4 vss {0.15f*cap_scale*wire_scale}
cn1 n1 vss {0.15f*cap_scale*wire_scale}
cn2 n2 vss {0.15f*cap_scale*wire_scale}
cn3 n3 vss {0.15f*cap_scale*wire_scale}
cn4 n4 vss {0.15f*cap_scale*wire_scale}
.ends
