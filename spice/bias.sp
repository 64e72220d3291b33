.subckt bias vring vdd vss

* constant-gm reference
Npm mirror gate vdd vdd pmos_lvt l=80n nfin=40 $ same length as the header so the mirror ratio holds
Npg gate gate vdd vdd pmos_lvt l=80n nfin=40 $ diode of the header mirror
Nnm mirror mirror vss vss nmos_lvt l=40n nfin=4 $ unit diode of the gm pair
Nng gate mirror degen vss nmos_lvt l=40n nfin=16 $ four times the diode width for a gm set by rdegen
rdegen degen vss {1.8k*res_scale} $ sets about 55 uA a branch and a vring near 0.59 V at tt

* ring header
Nph vring gate vdd vdd pmos_lvt l=80n nfin=2400 $ 60 times the reference branch at low overdrive, so it stays saturated with 0.1 V across it
Npst mirror vring vdd vdd pmos_rvt l=40n nfin=1 $ weak start-up, off once vring is within a threshold of vdd
cdecap vring vss {2p*cap_scale} $ holds vring through each ring transition

cvring vring vss {0.15f*cap_scale*wire_scale}
cgate gate vss {0.15f*cap_scale*wire_scale}
cmirror mirror vss {0.15f*cap_scale*wire_scale}
cdegen degen vss {0.15f*cap_scale*wire_scale}
.ends
