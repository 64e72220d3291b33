* study deck, not a product cell: fine bank of pmos varactors alone, to compare with the complementary pairs
.subckt fine_bank node f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vdd vss
Nvp0 f0b node f0b vdd pmos_slvt l=20n nfin=8 $ 8 fins give the product's 6.0% fine range in the 4.0 GHz band at tt, within 2.2%
Nvp1 f1b node f1b vdd pmos_slvt l=20n nfin=16 $ binary weight
Nvp2 f2b node f2b vdd pmos_slvt l=20n nfin=32 $ binary weight
Nvp3 f3b node f3b vdd pmos_slvt l=20n nfin=64 $ binary weight
Nvp4 f4b node f4b vdd pmos_slvt l=20n nfin=128 $ binary weight
Nvp5 f5b node f5b vdd pmos_slvt l=20n nfin=256 $ binary weight
.ends
