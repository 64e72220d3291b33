.subckt varactor_pair node ctl ctlb vdd vss nn=1 np=1
* derivative cancelling over the full swing, after "LC VCO tuning with parallel MOS-varactor in FDSM
* application", sections 3.3.1 and 5.2
Nvn ctl node ctl vss nmos_slvt l=20n nfin={nn} $ capacitance rises with the node voltage
Nvp ctlb node ctlb vdd pmos_slvt l=20n nfin={np} $ capacitance falls with the node voltage, cancelling the nmos slope
.ends
