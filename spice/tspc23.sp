.subckt tspc23 clk modin p rst modout out vdd vss
* toggle flop, next out = not (out or (modout and p))
Npq sa out vdd vdd pmos_lvt l=20n nfin=2 $ top of a three-high stack that must charge a within half a 5 GHz cycle
Npm sb modout sa vdd pmos_lvt l=20n nfin=1 $ one fin, so little charge couples from sb into a when out falls
Npp sb p sa vdd pmos_lvt l=20n nfin=1 $ one fin, so little charge couples from sb into a when out falls
Npc a clk sb vdd pmos_lvt l=20n nfin=2 $ two fins like the top device, clock next to a
Nnq a out vss vss nmos_lvt l=20n nfin=1 $ a single device is fast enough to pull a low
Nnp a p sc vss nmos_lvt l=20n nfin=2 $ two-high stack with the static p next to a, so the rise of modout does not couple into a
Nnm sc modout vss vss nmos_lvt l=20n nfin=2 $ two-high stack, twice the single device

Npb b clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges b in half a 5 GHz cycle
Nna b a sd vss nmos_lvt l=20n nfin=3 $ wide stack so b falls well before the output stage turns over
Nnc sd clk vss vss nmos_lvt l=20n nfin=4 $ foot shared with the modulus flop's precharged stage, wide for both currents

Npo out b vdd vdd pmos_lvt l=20n nfin=3 $ drives the next cell's clock and this cell's logic
Nno out clk se vss nmos_lvt l=20n nfin=3 $ clock on top, so se is already low when b rises
Nnb se b vss vss nmos_lvt l=20n nfin=3 $ same width as the clocked device above
Nro out rst vss vss nmos_lvt l=20n nfin=1 $ reset with the clock held low, so it meets no opposing device

* modulus flop, next mb = not (modin and out)
Nps sf modin vdd vdd pmos_lvt l=20n nfin=1 $ only one of the pair has to charge c
Npt sf out vdd vdd pmos_lvt l=20n nfin=1 $ only one of the pair has to charge c
Npk c clk sf vdd pmos_lvt l=20n nfin=2 $ clock next to c, as in the toggle flop
Nns c modin sg vss nmos_lvt l=20n nfin=2 $ two-high stack
Nnt sg out vss vss nmos_lvt l=20n nfin=2 $ two-high stack

Npd d clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges d in half a 5 GHz cycle
Nne d c sd vss nmos_lvt l=20n nfin=2 $ drives only the small output stage below

Npe mb d vdd vdd pmos_lvt l=20n nfin=2 $ loads only the output inverter
Nnf mb clk si vss nmos_lvt l=20n nfin=2 $ clock on top, as in the toggle flop
Nng si d vss vss nmos_lvt l=20n nfin=2 $ same width as the clocked device above
Nrm mb rst vss vss nmos_lvt l=20n nfin=1 $ reset to modout high, with the clock held low

Npi modout mb vdd vdd pmos_lvt l=20n nfin=3 $ drives this cell's toggle logic and the previous cell's modulus flop
Nni modout mb vss vss nmos_lvt l=20n nfin=2 $ a fin fewer than the pmos to centre the threshold

csa sa vss {0.15f*cap_scale*wire_scale}
csb sb vss {0.15f*cap_scale*wire_scale}
csc sc vss {0.15f*cap_scale*wire_scale}
ca a vss {0.15f*cap_scale*wire_scale}
cb b vss {0.15f*cap_scale*wire_scale}
csd sd vss {0.15f*cap_scale*wire_scale}
cse se vss {0.15f*cap_scale*wire_scale}
cout out vss {0.15f*cap_scale*wire_scale}
csf sf vss {0.15f*cap_scale*wire_scale}
csg sg vss {0.15f*cap_scale*wire_scale}
cc c vss {0.15f*cap_scale*wire_scale}
cd d vss {0.15f*cap_scale*wire_scale}
csi si vss {0.15f*cap_scale*wire_scale}
cmb mb vss {0.15f*cap_scale*wire_scale}
cmodout modout vss {0.15f*cap_scale*wire_scale}
.ends
