.subckt fine_bank node f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vdd vss
X0 node f0 f0b vdd vss varactor_pair nn=4 np=6 $ two nmos fins to three pmos fins give the flattest swing-averaged step, about 4 MHz at 4 GHz
X1 node f1 f1b vdd vss varactor_pair nn=8 np=12 $ binary weight
X2 node f2 f2b vdd vss varactor_pair nn=16 np=24 $ binary weight
X3 node f3 f3b vdd vss varactor_pair nn=32 np=48 $ binary weight
X4 node f4 f4b vdd vss varactor_pair nn=64 np=96 $ binary weight
X5 node f5 f5b vdd vss varactor_pair nn=128 np=192 $ binary weight
.ends
