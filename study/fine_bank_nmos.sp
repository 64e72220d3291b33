* study deck, not a product cell: fine bank of nmos varactors alone, to compare with the complementary pairs
.subckt fine_bank node f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vdd vss
Nvn0 f0 node f0 vss nmos_slvt l=20n nfin=17 $ 17 fins give the product's 6.0% fine range in the 4.0 GHz band at tt, within 2.2%
Nvn1 f1 node f1 vss nmos_slvt l=20n nfin=34 $ binary weight
Nvn2 f2 node f2 vss nmos_slvt l=20n nfin=68 $ binary weight
Nvn3 f3 node f3 vss nmos_slvt l=20n nfin=136 $ binary weight
Nvn4 f4 node f4 vss nmos_slvt l=20n nfin=272 $ binary weight
Nvn5 f5 node f5 vss nmos_slvt l=20n nfin=544 $ binary weight
.ends
