.subckt divider_input clk vdd vss dvtmc=0 dvtlc=0 dvtgp1=0 dvtgp2=0 dvtgn1=0 dvtgn2=0 dvtgp3=0 dvtgn3=0 dvtcp=0 dvtcn=0
* the load of mmd on its clock after release, for benches that leave the divider out; device names, types and
* fins are those of mmd, and offsets come in per instance
* release latch, armb and sa low, sl and en high
Nmc vss clk vss vss nmos_lvt l=20n nfin=1 delvtrand={dvtmc}
Nlc vdd clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvtlc}

* gated clock, enabled
Ngp1 gclkb clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvtgp1}
Ngp2 gclkb vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvtgp2}
Ngn1 gclkb clk sg vss nmos_lvt l=20n nfin=2 delvtrand={dvtgn1}
Ngn2 sg vdd vss vss nmos_lvt l=20n nfin=2 delvtrand={dvtgn2}
Ngp3 gclk gclkb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvtgp3}
Ngn3 gclk gclkb vss vss nmos_lvt l=20n nfin=3 delvtrand={dvtgn3}

* first cell's clocked gates
* the 8 pmos and 9 nmos fins of tspc23 on its clk, as one inverter
Ncp cell gclk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvtcp}
Ncn cell gclk vss vss nmos_lvt l=20n nfin=9 delvtrand={dvtcn}

cgclkb gclkb vss {0.15f*cap_scale*wire_scale}
csg sg vss {0.15f*cap_scale*wire_scale}
cgclk gclk vss {0.15f*cap_scale*wire_scale}
ccell cell vss {0.15f*cap_scale*wire_scale}
.ends
