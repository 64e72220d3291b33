.subckt bbpd ref fb early vdd vss
* input buffers, equal on both inputs
Npr1 refb ref vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the fb buffer
Nnr1 refb ref vss vss nmos_lvt l=20n nfin=2 $ same gate load as the fb buffer
Npr2 r2 refb vdd vdd pmos_lvt l=20n nfin=2 $ clock delay that centres the sampler aperture on the reference edge
Nnr2 r2 refb vss vss nmos_lvt l=20n nfin=2 $ clock delay that centres the sampler aperture on the reference edge
Npr3 r3 r2 vdd vdd pmos_lvt l=20n nfin=2 $ clock delay that centres the sampler aperture on the reference edge
Nnr3 r3 r2 vss vss nmos_lvt l=20n nfin=2 $ clock delay that centres the sampler aperture on the reference edge
Npr4 clk r3 vdd vdd pmos_lvt l=20n nfin=6 $ drives the sampler tail and its four precharge gates
Nnr4 clk r3 vss vss nmos_lvt l=20n nfin=4 $ drives the sampler tail and its four precharge gates
Npf1 fbb fb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the ref buffer
Nnf1 fbb fb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the ref buffer
Npf2 fbd fbb vdd vdd pmos_lvt l=20n nfin=2 $ drives one sampler input
Nnf2 fbd fbb vss vss nmos_lvt l=20n nfin=2 $ drives one sampler input

* strongarm sampler, fbd against its complement fbb
Nt s clk vss vss nmos_lvt l=20n nfin=4 $ tail
Nia xa fbd s vss nmos_lvt l=20n nfin=4 $ input pair
Nib xb fbb s vss nmos_lvt l=20n nfin=4 $ input pair
Nla oa ob xa vss nmos_lvt l=20n nfin=2 $ nmos half of the regenerative pair
Nlb ob oa xb vss nmos_lvt l=20n nfin=2 $ nmos half of the regenerative pair
Npa oa ob vdd vdd pmos_lvt l=20n nfin=2 $ pmos half of the regenerative pair
Npb ob oa vdd vdd pmos_lvt l=20n nfin=2 $ pmos half of the regenerative pair
Nra oa clk vdd vdd pmos_lvt l=20n nfin=1 $ output precharge
Nrb ob clk vdd vdd pmos_lvt l=20n nfin=1 $ output precharge
Nrxa xa clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the memory of the input pair drains
Nrxb xb clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the memory of the input pair drains

* sr latch, set when fb is already high at the sampling edge
Nps1 l oa vdd vdd pmos_lvt l=20n nfin=1 $ minimum, loads both sampler outputs alike
Nps2 l lb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nns1 l oa m vss nmos_lvt l=20n nfin=1 $ minimum
Nns2 m lb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nps3 lb ob vdd vdd pmos_lvt l=20n nfin=1 $ minimum, loads both sampler outputs alike
Nps4 lb l vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nns3 lb ob n vss nmos_lvt l=20n nfin=1 $ minimum
Nns4 n l vss vss nmos_lvt l=20n nfin=1 $ minimum

* decision flop, clocked by refb when the reference pulse ends
Nds dx l vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndc da refb dx vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndn da l vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndp db refb vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Nda db da dy vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndk dy refb vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndo dq db vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndq dq refb dz vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndb dz db vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Npe early dq vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nne early dq vss vss nmos_lvt l=20n nfin=2 $ drives the logic input

crefb refb vss {0.15f*cap_scale*wire_scale}
cr2 r2 vss {0.15f*cap_scale*wire_scale}
cr3 r3 vss {0.15f*cap_scale*wire_scale}
cclk clk vss {0.15f*cap_scale*wire_scale}
cfbb fbb vss {0.15f*cap_scale*wire_scale}
cfbd fbd vss {0.15f*cap_scale*wire_scale}
cs s vss {0.15f*cap_scale*wire_scale}
cxa xa vss {0.15f*cap_scale*wire_scale}
cxb xb vss {0.15f*cap_scale*wire_scale}
coa oa vss {0.15f*cap_scale*wire_scale}
cob ob vss {0.15f*cap_scale*wire_scale}
cl l vss {0.15f*cap_scale*wire_scale}
clb lb vss {0.15f*cap_scale*wire_scale}
cm m vss {0.15f*cap_scale*wire_scale}
cn n vss {0.15f*cap_scale*wire_scale}
cdx dx vss {0.15f*cap_scale*wire_scale}
cda da vss {0.15f*cap_scale*wire_scale}
cdb db vss {0.15f*cap_scale*wire_scale}
cdy dy vss {0.15f*cap_scale*wire_scale}
cdq dq vss {0.15f*cap_scale*wire_scale}
cdz dz vss {0.15f*cap_scale*wire_scale}
cearly early vss {0.15f*cap_scale*wire_scale}
.ends
