.subckt bbpd ref fb early vdd vss
* input buffers
Npr1 refb ref vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the fb buffer
Nnr1 refb ref vss vss nmos_lvt l=20n nfin=2 $ same gate load as the fb buffer
Npr2 clk refb vdd vdd pmos_lvt l=20n nfin=6 $ drives the sampler tail and its four precharge gates
Nnr2 clk refb vss vss nmos_lvt l=20n nfin=4 $ drives the sampler tail and its four precharge gates
Npf1 f1 fb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as the ref buffer
Nnf1 f1 fb vss vss nmos_lvt l=20n nfin=2 $ same gate load as the ref buffer
Npf2 f2 f1 vdd vdd pmos_lvt l=20n nfin=1 $ delay that centres the sampler aperture on the reference edge
Nnf2 f2 f1 vss vss nmos_lvt l=20n nfin=2 $ delay that centres the sampler aperture on the reference edge
Npf3 fbb f2 vdd vdd pmos_lvt l=20n nfin=2 $ delay that centres the sampler aperture on the reference edge
Nnf3 fbb f2 vss vss nmos_lvt l=20n nfin=1 $ delay that centres the sampler aperture on the reference edge
Npf4 fbd fbb vdd vdd pmos_lvt l=20n nfin=2 $ drives one sampler input
Nnf4 fbd fbb vss vss nmos_lvt l=20n nfin=2 $ drives one sampler input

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

* sampler output inverters
Nposa sa oa vdd vdd pmos_lvt l=20n nfin=1 $ isolates the sampler from the latch, whose gate load follows its state
Nnosa sa oa vss vss nmos_lvt l=20n nfin=1 $ isolates the sampler from the latch, whose gate load follows its state
Nposb sb ob vdd vdd pmos_lvt l=20n nfin=1 $ isolates the sampler from the latch, whose gate load follows its state
Nnosb sb ob vss vss nmos_lvt l=20n nfin=1 $ isolates the sampler from the latch, whose gate load follows its state

* sr latch, set when fb is already high at the sampling edge
Nps1 p1 sb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nps2 l lb p1 vdd pmos_lvt l=20n nfin=1 $ minimum
Nns1 l sb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nns2 l lb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nps3 p2 sa vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nps4 lb l p2 vdd pmos_lvt l=20n nfin=1 $ minimum
Nns3 lb sa vss vss nmos_lvt l=20n nfin=1 $ minimum
Nns4 lb l vss vss nmos_lvt l=20n nfin=1 $ minimum

* decision flop, clocked when the reference pulse ends
Npk dck clk vdd vdd pmos_lvt l=20n nfin=1 $ keeps the flop's state-dependent gate load off the sampler clock
Nnk dck clk vss vss nmos_lvt l=20n nfin=1 $ keeps the flop's state-dependent gate load off the sampler clock
Nds dx l vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndc da dck dx vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndn da l vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndp db dck vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Nda db da dy vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndk dy dck vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndo dq db vdd vdd pmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndq dq dck dz vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Ndb dz db vss vss nmos_lvt l=20n nfin=1 $ slow clock, minimum sizes
Npe early dq vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nne early dq vss vss nmos_lvt l=20n nfin=2 $ drives the logic input

crefb refb vss {0.15f*cap_scale*wire_scale}
cclk clk vss {0.15f*cap_scale*wire_scale}
cf1 f1 vss {0.15f*cap_scale*wire_scale}
cf2 f2 vss {0.15f*cap_scale*wire_scale}
cfbb fbb vss {0.15f*cap_scale*wire_scale}
cfbd fbd vss {0.15f*cap_scale*wire_scale}
cs s vss {0.15f*cap_scale*wire_scale}
cxa xa vss {0.15f*cap_scale*wire_scale}
cxb xb vss {0.15f*cap_scale*wire_scale}
coa oa vss {0.15f*cap_scale*wire_scale}
cob ob vss {0.15f*cap_scale*wire_scale}
csa sa vss {0.15f*cap_scale*wire_scale}
csb sb vss {0.15f*cap_scale*wire_scale}
cp1 p1 vss {0.15f*cap_scale*wire_scale}
cp2 p2 vss {0.15f*cap_scale*wire_scale}
cl l vss {0.15f*cap_scale*wire_scale}
clb lb vss {0.15f*cap_scale*wire_scale}
cdck dck vss {0.15f*cap_scale*wire_scale}
cdx dx vss {0.15f*cap_scale*wire_scale}
cda da vss {0.15f*cap_scale*wire_scale}
cdb db vss {0.15f*cap_scale*wire_scale}
cdy dy vss {0.15f*cap_scale*wire_scale}
cdq dq vss {0.15f*cap_scale*wire_scale}
cdz dz vss {0.15f*cap_scale*wire_scale}
cearly early vss {0.15f*cap_scale*wire_scale}
.ends
