.subckt bias vring vdd vss bias_start

* The ring supply is regulated. A replica of the ring's load fed from the constant-gm reference gives the set
* point, a slow filter keeps the reference's noise out, and a two-stage error amplifier drives the header's
* gate, whose capacitance to the supply is the loop's dominant pole: through a supply step the header's
* gate-source voltage holds until the loop acts, within about 8 ns at ss_hot.

* constant-gm reference
Npm mirror pref vdd vdd pmos_lvt l=80n nfin=40 $ matches Npg, so both branches carry the same current
Npg pref pref vdd vdd pmos_lvt l=80n nfin=40 $ diode of the reference mirror
Nnm mirror mirror vss vss nmos_lvt l=200n nfin=26 $ long channel keeps drain-induced shift out of the reference
Nng pref mirror degen vss nmos_lvt l=200n nfin=416 $ 16 times Nnm sets the gm ratio
rdegen degen vss {10k*res_scale} $ about 9.4 uA in each branch at tt
Npst mirror vrep vdd vdd pmos_sram l=40n nfin=1 $ weak start-up while the replica is dead; on vring it fed the loop back through the reference and cost 25 dB of loop gain

* output branch
Nout drain mirror vss vss nmos_lvt l=80n nfin=30 $ about 25 uA into the output diode at tt
Ndummy ref vdd drain vss nmos_lvt l=20n nfin=16 $ 1/45 of Nsinkon, so Nout and Nsink sit at the same drain voltage
Npo ref ref vdd vdd pmos_sram l=40n nfin=37 $ output diode, the gate voltage of the replica's source and the start preset

* set point
Nrsrc vrep ref vdd vdd pmos_sram l=40n nfin=148 $ four copies of Npo, about 0.1 mA into the replica, so vrep settles in a few ns through the set point's short after the start
Nrdio rn vss vrep vrep pmos_slvt l=80n nfin=16 $ replica of the ring's load: its drop tracks the ring's speed, 0.44, 0.52 and 0.40 V at tt, ss_hot and ff_cold
Nrsw rn vdd vss vss nmos_sram l=20n nfin=28 $ always on, at the boost switch's current density, so the replica and its boost see the same drop
rset vrep vset {6.4meg*res_scale} $ 3 kHz with cset; its own noise above the corner falls as 1/R and sets the regulator's term in the jitter budget
cset vset vss {8p*cap_scale} $ as large as the boost charges within a 12 ns start

* error amplifier, first stage
Ntail tail mirror vss vss nmos_lvt l=80n nfin=1500 $ about 1.2 mA at tt: the input pair's gm sets the regulator's noise
N1 d1 vset tail vss nmos_lvt l=80n nfin=800 $ weak inversion for gm, about 13 mS at tt
N2 o1 vring tail vss nmos_lvt l=80n nfin=800 $ as N1; vring on the output side, so the loop through the header is negative
Np1 d1 d1 vdd vdd pmos_slvt l=80n nfin=400 $ low threshold leaves the input pair in saturation at ss_hot
Np2 o1 d1 vdd vdd pmos_slvt l=80n nfin=400 $ as Np1
rf o1 d1 {2.2k*res_scale} $ sets the first stage's gain near gm times 2.2k, so it spreads less over corners than the devices' own output resistance
* error amplifier, second stage
Np3 gate o1 vdd vdd pmos_slvt l=80n nfin=16 $ 1/25 of Np2, so o1 sits near d1 with about 16 uA here
N3 gate mirror vss vss nmos_lvt l=80n nfin=16 $ about 16 uA; with Np3 it sets the transconductance into cgate, and its current its noise
cgate gate vdd {11p*cap_scale} $ dominant pole, to vdd so the header's gate-source voltage holds through a step; about 6 ns at ss_hot

* header
Nph vring gate vdd vdd pmos_sram l=40n nfin=14000 $ weak inversion keeps it saturated with 0.15 V across it at ss_hot
cdecap vring vss {2p*cap_scale} $ holds vring through each ring transition
Nstand vring vring vss vss nmos_rvt l=40n nfin=96 $ standing load, 0.48 mA at tt: a diode's conductance keeps the output pole four times over the crossover with the ring stopped, at far less current than a resistor; the rvt threshold keeps its current within 0.3 to 0.9 mA over corners and crossings

* fast start
* Until start falls, a 45 times copy of the output branch drives the gate as a diode, and an 11.25 times copy of
* the replica charges the set point's filter with its resistor shorted. The gate's diode is opened first and its
* current is cut about a nanosecond later. The sink hangs on a diode of its own, so that the cut does not kick the
* reference's mirror node and the replica's current with it; the short stays about 15 ns longer, while the
* replica's 0.1 mA brings vset onto its own drop.
Nclamp helper gate vdd vdd pmos_sram l=40n nfin=2600 $ at 45 times Nout's current, presets the header to about the current that the ring and the standing load take at tt and ss_hot
Nclose helper start gate vss nmos_lvt l=20n nfin=512 $ wide, so the gate follows the clamp within the start pulse
Nsinkon helper late sinkd vss nmos_lvt l=20n nfin=720 $ 45 times Ndummy
Nspm smirror pref vdd vdd pmos_lvt l=80n nfin=40 $ copy of Npm's current into the sink's own diode
Nsdi smirror smirror vss vss nmos_lvt l=200n nfin=26 $ as Nnm, so smirror sits at the mirror node's voltage and the sink's cut kicks it instead
Nsink sinkd smirror vss vss nmos_lvt l=80n nfin=1350 $ 45 times Nout, 1.1 mA at tt slews the gate from vdd in a few ns
rdelay start late {20k*res_scale} $ with cdelay and the Nsinkon gate, about 1 ns behind start
cdelay late vss {10f*cap_scale} $ sets the delay with rdelay
Nshp vrep shortb vset vdd pmos_slvt l=20n nfin=512 $ wide, so cset follows vrep within the start; shorts rset while start is high and about 15 ns after, with vrep's 0.4 to 0.5 V as its gate drive; no drop across it afterwards, so no leak
Nshn vrep shortd vset vss nmos_lvt l=20n nfin=256 $ helps while vset is still low
Nshup shortd startb vdd vdd pmos_lvt l=20n nfin=4 $ holds the short's gate high with start
rshort shortd vss {300k*res_scale} $ with cshort, lets the short open about 15 ns after start falls, so vset settles onto the replica's own drop through it (the boost's cut kicks vrep by several mV)
cshort shortd vss {60f*cap_scale} $ sets that delay with rshort
Nshbp shortb shortd vdd vdd pmos_lvt l=20n nfin=2 $ inverts the delayed start for the pmos half
Nshbn shortb shortd vss vss nmos_lvt l=20n nfin=2 $ as Nshbp
Nbsrc vrep bg vdd vdd pmos_sram l=40n nfin=1560 $ 10.5 times Nrsrc against 11.25 times in Nbdio: the boost's own drops leave vset 3 mV high at 11.25, and this lands it within 1 mV of the replica; switched at its gate so that it keeps the replica's full headroom at ss_hot
Nbgn ref start bg vss nmos_lvt l=20n nfin=8 $ passes ref to the boost's gate while start is high
Nbgp ref startb bg vdd pmos_lvt l=20n nfin=8 $ the pmos half of that pass gate
Nbgup bg start vdd vdd pmos_lvt l=20n nfin=8 $ holds the boost's gate at vdd once start falls, so the sram device's leak stays near 10 nA
Nbdio bn vss vrep vrep pmos_slvt l=80n nfin=180 $ 11.25 times Nrdio, so vrep stays at the replica's drop while boosted
Nbswn bn start vss vss nmos_sram l=20n nfin=315 $ switches the boost's replica on the ground side; the sram threshold keeps its leak out of the replica at ss_hot

* start buffer
* The logic holds bias_start high while its reset is low and for 16 reference cycles after, and again after a
* count that reads a stopped ring, so the start no longer hangs on how fast the supply rises.
Nbufp startb bias_start vdd vdd pmos_lvt l=20n nfin=2 $ light load on the logic's output
Nbufn startb bias_start vss vss nmos_lvt l=20n nfin=2 $ light load on the logic's output
Nstartp start startb vdd vdd pmos_lvt l=20n nfin=8 $ sharp edge into the switches and rdelay
Nstartn start startb vss vss nmos_lvt l=20n nfin=4 $ sharp edge into the switches and rdelay

cvring vring vss {0.15f*cap_scale*wire_scale}
cpref pref vss {0.15f*cap_scale*wire_scale}
cmirror mirror vss {0.15f*cap_scale*wire_scale}
cdegen degen vss {0.15f*cap_scale*wire_scale}
cdrain drain vss {0.15f*cap_scale*wire_scale}
cref ref vss {0.15f*cap_scale*wire_scale}
cvrep vrep vss {0.15f*cap_scale*wire_scale}
crn rn vss {0.15f*cap_scale*wire_scale}
cvset vset vss {0.15f*cap_scale*wire_scale}
ctail tail vss {0.15f*cap_scale*wire_scale}
cd1 d1 vss {0.15f*cap_scale*wire_scale}
co1 o1 vss {0.15f*cap_scale*wire_scale}
cgatew gate vss {0.15f*cap_scale*wire_scale}
chelper helper vss {0.15f*cap_scale*wire_scale}
cbg bg vss {0.15f*cap_scale*wire_scale}
csinkd sinkd vss {0.15f*cap_scale*wire_scale}
csmirror smirror vss {0.15f*cap_scale*wire_scale}
clate late vss {0.15f*cap_scale*wire_scale}
cbn bn vss {0.15f*cap_scale*wire_scale}
cstartb startb vss {0.15f*cap_scale*wire_scale}
cstart start vss {0.15f*cap_scale*wire_scale}
cshortb shortb vss {0.15f*cap_scale*wire_scale}
.ends
