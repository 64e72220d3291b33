.subckt fine_bank node f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vdd vss
X0 node f0 f0b vdd vss varactor_pair nn=10 np=3 $ ten nmos fins to three pmos: the pmos slope keeps the in-band step even (ratio 1.16), the nmos share holds it over corner and supply (spread 1.20 against 1.44 at 4 to 6), about 3.6 MHz at 4 GHz
X1 node f1 f1b vdd vss varactor_pair nn=20 np=6 $ binary weight
X2 node f2 f2b vdd vss varactor_pair nn=40 np=12 $ binary weight
X3 node f3 f3b vdd vss varactor_pair nn=80 np=24 $ binary weight
X4 node f4 f4b vdd vss varactor_pair nn=160 np=48 $ binary weight
X5 node f5 f5b vdd vss varactor_pair nn=320 np=96 $ binary weight
.ends
