.subckt mmd clk r0 r1 r2 r3 r4 rst out quarter vdd vss
* release latch, two stages
* armb can only fall while clk is high and en can only rise while clk is low, so the count starts on the
* second clock phase after the release, which centres the loop's closing error, and the gated clock below never
* starts with a runt pulse
* the release reaches the first stage through three inverters, whose delay centres the closing error at the
* corners as the return line's delay moves it
Nd1p rd1 rst vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nd1n rd1 rst vss vss nmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nd2p rd2 rd1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nd2n rd2 rd1 vss vss nmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nrbp rstb rd2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nrbn rstb rd2 vss vss nmos_lvt l=20n nfin=1 $ minimum, the delay is wanted
Nmp armb rstb vdd vdd pmos_lvt l=20n nfin=1 $ holds armb high in reset only
Nmc armb clk sa vss nmos_lvt l=20n nfin=1 $ clock on top, a single fin keeps the load on clk small
Nmr sa rstb vss vss nmos_lvt l=20n nfin=1 $ has a whole high phase to pull armb down
Nlr sl armb vdd vdd pmos_lvt l=20n nfin=1 $ small, en has a whole low phase to rise
Nlc en clk sl vdd pmos_lvt l=20n nfin=1 $ small, en has a whole low phase to rise
Nln en rst vss vss nmos_lvt l=20n nfin=1 $ reset needs no speed

* gated clock
Ngp1 gclkb clk vdd vdd pmos_lvt l=20n nfin=2 $ the only load on clk inside the divider
Ngp2 gclkb en vdd vdd pmos_lvt l=20n nfin=1 $ holds gclkb high in reset only
Ngn1 gclkb clk sg vss nmos_lvt l=20n nfin=2 $ two-high stack
Ngn2 sg en vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Ngp3 gclk gclkb vdd vdd pmos_lvt l=20n nfin=4 $ drives the first cell's clocked devices, about 16 fins
Ngn3 gclk gclkb vss vss nmos_lvt l=20n nfin=3 $ a fin fewer than the pmos to centre the threshold

* cell reset
Nrp rstc en vdd vdd pmos_lvt l=20n nfin=1 $ reset needs no speed
Nrn rstc en vss vss nmos_lvt l=20n nfin=1 $ reset needs no speed

* range extension, ratios below 16 leave the last cell out of the loop
Nxp r4b r4 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nxn r4b r4 vss vss nmos_lvt l=20n nfin=1 $ static control
Nop1 so m3 vdd vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nop2 m2inb r4b so vdd pmos_lvt l=20n nfin=2 $ two-high stack
Non1 m2inb m3 vss vss nmos_lvt l=20n nfin=1 $ single device pulls down
Non2 m2inb r4b vss vss nmos_lvt l=20n nfin=1 $ single device pulls down
Nip m2in m2inb vdd vdd pmos_lvt l=20n nfin=1 $ loads only the third cell's modulus flop
Nin m2in m2inb vss vss nmos_lvt l=20n nfin=1 $ loads only the third cell's modulus flop

* divide-by-2/3 chain
* reset holds every out low and every modout high, the state just after m0 rises, so m0 first rises on the ratio-th clock edge after release
x0 gclk m1 r0 rstc m0 q0 vdd vss tspc23
x1 q0 m2 r1 rstc m1 q1 vdd vss tspc23
x2 q1 m2in r2 rstc m2 q2 vdd vss tspc23
x3 q2 vdd r3 rstc m3 q3 vdd vss tspc23

* output set
* m1 rises one input period before m0 with the same count, and the feedback retime flop adds one period back
* arm stays low from reset until m1 first falls, so the reset state of m1 does not set the output
Nap arm m1 vdd vdd pmos_lvt l=20n nfin=1 $ has until the next rise of m1 to charge arm
Nan arm rstc vss vss nmos_lvt l=20n nfin=1 $ reset needs no speed
Nsp set m1 vdd vdd pmos_lvt l=20n nfin=1 $ has until the next rise of m1 to precharge set
Nse set en vdd vdd pmos_lvt l=20n nfin=1 $ holds set high in reset, when m1 is high
Nsa set arm ss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nsm ss m1 vss vss nmos_lvt l=20n nfin=2 $ two-high stack

* output reset
* out falls near half the ratio, on the rise of q2 below 16 and on the fall of q1 while q3 is high from 16
Nfp sf q1 vdd vdd pmos_lvt l=20n nfin=1 $ slow edges are fine, the reset lands mid-cycle
Nfq half q2 sf vdd pmos_lvt l=20n nfin=1 $ slow edges are fine, the reset lands mid-cycle
Nfn1 half q1 vss vss nmos_lvt l=20n nfin=1 $ slow edges are fine, the reset lands mid-cycle
Nfn2 half q2 vss vss nmos_lvt l=20n nfin=1 $ slow edges are fine, the reset lands mid-cycle

* output stage
* out is held only by its own capacitance between set and reset, so each reset stack has its static control next to out
Nop out set vdd vdd pmos_lvt l=20n nfin=2 $ drives the retime flop input and the reset stack, the timing edge
Nor out rstc vss vss nmos_lvt l=20n nfin=1 $ reset needs no speed
Nlo1 out r4b sl1 vss nmos_lvt l=20n nfin=1 $ single fin, the reset lands mid-cycle
Nlo2 sl1 q2 vss vss nmos_lvt l=20n nfin=1 $ single fin, the reset lands mid-cycle
Nhi1 out r4 sh1 vss nmos_lvt l=20n nfin=1 $ single fin, the reset lands mid-cycle
Nhi2 sh1 half sh2 vss nmos_lvt l=20n nfin=1 $ single fin, half also rises at the set while the set device still drives out
Nhi3 sh2 q3 vss vss nmos_lvt l=20n nfin=1 $ single fin, the reset lands mid-cycle

* counting tap
* the second cell's output rises exactly floor(ratio/4) times a divided period, near a quarter of the clock
Nqp quarter q1 vdd vdd pmos_lvt l=20n nfin=1 $ small, so q1 keeps the third cell's clock edge
Nqn quarter q1 vss vss nmos_lvt l=20n nfin=1 $ as the pmos

crd1 rd1 vss {0.15f*cap_scale*wire_scale}
crd2 rd2 vss {0.15f*cap_scale*wire_scale}
crstb rstb vss {0.15f*cap_scale*wire_scale}
carmb armb vss {0.15f*cap_scale*wire_scale}
csa sa vss {0.15f*cap_scale*wire_scale}
csl sl vss {0.15f*cap_scale*wire_scale}
cen en vss {0.15f*cap_scale*wire_scale}
cgclkb gclkb vss {0.15f*cap_scale*wire_scale}
csg sg vss {0.15f*cap_scale*wire_scale}
cgclk gclk vss {0.15f*cap_scale*wire_scale}
crstc rstc vss {0.15f*cap_scale*wire_scale}
cr4b r4b vss {0.15f*cap_scale*wire_scale}
cso so vss {0.15f*cap_scale*wire_scale}
cm2inb m2inb vss {0.15f*cap_scale*wire_scale}
cm2in m2in vss {0.15f*cap_scale*wire_scale}
carm arm vss {0.15f*cap_scale*wire_scale}
cset set vss {0.15f*cap_scale*wire_scale}
css ss vss {0.15f*cap_scale*wire_scale}
csf sf vss {0.15f*cap_scale*wire_scale}
chalf half vss {0.15f*cap_scale*wire_scale}
cout out vss {0.15f*cap_scale*wire_scale}
csl1 sl1 vss {0.15f*cap_scale*wire_scale}
csh1 sh1 vss {0.15f*cap_scale*wire_scale}
csh2 sh2 vss {0.15f*cap_scale*wire_scale}
cquarter quarter vss {0.15f*cap_scale*wire_scale}
.ends
