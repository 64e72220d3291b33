.subckt bias vring vdd vss bias_start

* constant-gm reference
Npm mirror pref vdd vdd pmos_lvt l=80n nfin=40 $ matches Npg, so both branches carry the same current
Npg pref pref vdd vdd pmos_lvt l=80n nfin=40 $ diode of the reference mirror
Nnm mirror mirror vss vss nmos_lvt l=200n nfin=26 $ long channel keeps drain-induced shift out of the reference
Nng pref mirror degen vss nmos_lvt l=200n nfin=416 $ 16 times Nnm sets the gm ratio
rdegen degen vss {2.05k*res_scale} $ about 12 uA in each branch and 5.6 mA in the header at tt
Npst mirror vring vdd vdd pmos_sram l=40n nfin=1 $ weak start-up, the sram threshold keeps its supply-dependent current out of the reference at ff_cold

* output branch
Nout drain mirror vss vss nmos_lvt l=80n nfin=30 $ about 32 uA into the output diode at tt
Ndummy ref vdd drain vss nmos_lvt l=20n nfin=16 $ 1/45 of Nsinkon, so Nout and Nsink sit at the same drain voltage
Npo ref ref vdd vdd pmos_sram l=40n nfin=37 $ output diode, 1/190 of the header

* supply compensation
* The replica runs at the header's drain voltage and its current is fed into degen. As the supply rises,
* the header's drain-source voltage grows, the replica takes more current and the reference current falls,
* which cancels most of the header's own rise at ss_hot, where it has only 0.14 V across it. The correction
* reaches the header through the filter, so for about a microsecond after a supply step only the header's
* own output resistance acts.
Nrep copy ref vdd vdd pmos_sram l=40n nfin=44 $ 1.2 times Npo, about three times the current of each reference branch
Ncas degen shift copy vdd pmos_slvt l=20n nfin=20 $ its source-gate voltage equals the gate-source voltage of Nsf, which holds copy within 5 mV of vring
Nsf vdd vring shift vss nmos_lvt l=20n nfin=4 $ follows vring one threshold down to bias Ncas
rshift shift vss {100k*res_scale} $ about 2 uA through Nsf

* filter
* The header gate leaks about 1 nA at tt and 4 nA at ss_hot, which sets cfilter: the gate must drift
* less than 2e-4 of frequency over a 200 ns bench.
rfilter ref gate {800k*res_scale} $ 12 kHz corner with cfilter, far below the loop bandwidth
cfilter gate vdd {16p*cap_scale} $ to vdd so the header's gate-source voltage holds through supply steps

* header
Nph vring gate vdd vdd pmos_sram l=40n nfin=7000 $ deep weak inversion for headroom at ss_hot, short sram gate for low leakage
cdecap vring vss {2p*cap_scale} $ holds vring through each ring transition

* fast start
* Until start falls, a 45 times copy of the output branch drives the gate as a diode, so the filter
* starts at the reference voltage. The diode is opened first and its current is cut about a nanosecond
* later, because the cut disturbs the mirror node.
Nclamp helper gate vdd vdd pmos_sram l=40n nfin=1665 $ 45 times Npo
Nclose helper start gate vss nmos_lvt l=20n nfin=512 $ wide, so the gate follows the clamp within the start pulse
Nsinkon helper late sinkd vss nmos_lvt l=20n nfin=720 $ 45 times Ndummy
Nsink sinkd mirror vss vss nmos_lvt l=80n nfin=1350 $ 45 times Nout, 1.4 mA at tt slews the gate from vdd in 4 ns
rdelay start late {20k*res_scale} $ with cdelay and the Nsinkon gate, about 1 ns behind start
cdelay late vss {10f*cap_scale} $ sets the delay with rdelay

* start buffer
* The logic holds bias_start high while its reset is low and for 16 reference cycles after, and again after a
* count that reads a stopped ring, so the start no longer hangs on how fast the supply rises.
Nbufp startb bias_start vdd vdd pmos_lvt l=20n nfin=2 $ light load on the logic's output
Nbufn startb bias_start vss vss nmos_lvt l=20n nfin=2 $ light load on the logic's output
Nstartp start startb vdd vdd pmos_lvt l=20n nfin=8 $ sharp edge into Nclose and rdelay
Nstartn start startb vss vss nmos_lvt l=20n nfin=4 $ sharp edge into Nclose and rdelay

cvring vring vss {0.15f*cap_scale*wire_scale}
cpref pref vss {0.15f*cap_scale*wire_scale}
cmirror mirror vss {0.15f*cap_scale*wire_scale}
cdegen degen vss {0.15f*cap_scale*wire_scale}
cdrain drain vss {0.15f*cap_scale*wire_scale}
cref ref vss {0.15f*cap_scale*wire_scale}
ccopy copy vss {0.15f*cap_scale*wire_scale}
cshift shift vss {0.15f*cap_scale*wire_scale}
cgate gate vss {0.15f*cap_scale*wire_scale}
chelper helper vss {0.15f*cap_scale*wire_scale}
csinkd sinkd vss {0.15f*cap_scale*wire_scale}
clate late vss {0.15f*cap_scale*wire_scale}
cstartb startb vss {0.15f*cap_scale*wire_scale}
cstart start vss {0.15f*cap_scale*wire_scale}
.ends
