.subckt bias vring vdd vss

* constant-gm reference
Npm mirror gate vdd vdd pmos_lvt l=80n nfin=40 $ matches Npg, a mismatched pair makes the current follow vdd
Npg gate gate vdd vdd pmos_lvt l=80n nfin=40 $ diode of the header mirror, same length as the header
Nnm mirror mirror vss vss nmos_lvt l=200n nfin=80 $ long channel keeps drain-induced shift out of the reference
Nng gate mirror degen vss nmos_lvt l=200n nfin=1280 $ 16 times Nnm, a wide gm ratio dilutes the shift of its moving drain
rdegen degen vss {2.2k*res_scale} $ sets about 5.7 mA in the ring and a vring near 0.45 V at tt

* ring header
* the reference loop settles slowly, so at ss_hot the ring is within 2e-4 of its final frequency only
* about 16 ns after the supply ramp, and a bench must hold its first code at least that long
Nph vring gate vdd vdd pmos_lvt l=80n nfin=5000 $ 125 times Npg at low current density, saturated with about 0.25 V across it at tt
Npst mirror vring vdd vdd pmos_rvt l=40n nfin=1 $ weak start-up, off once vring is within a threshold of vdd
cdecap vring vss {2p*cap_scale} $ holds vring through each ring transition

cvring vring vss {0.15f*cap_scale*wire_scale}
cgate gate vss {0.15f*cap_scale*wire_scale}
cmirror mirror vss {0.15f*cap_scale*wire_scale}
cdegen degen vss {0.15f*cap_scale*wire_scale}
.ends
