* predriver: gate drive for one driver segment
.subckt predriver in en pu_n pd vdd vss

* input and enable
* 10/14 fins: 1.2 to 1.6 fF on the mux4 output over the corners
Nmn_in inb in vss vss nmos_lvt l=20n nfin=10
* P/N ratio of this stage trims the pad rise/fall asymmetry (2 fins move it about 2 ps)
Nmp_in inb in vdd vdd pmos_lvt l=20n nfin=14
* static enable, minimum size
Nmn_en enb en vss vss nmos_lvt l=20n nfin=1
Nmp_en enb en vdd vdd pmos_lvt l=20n nfin=1

* pull-up path, nor(inb, enb)
* series pair, 72 fins each to charge the 300-fin final inverter as fast as the nand does
Nmp_nor_en nor_mid enb vdd vdd pmos_lvt l=20n nfin=72
Nmp_nor_in pu_on inb nor_mid vdd pmos_lvt l=20n nfin=72
* 40 fins: pu_n rises with pd, so the pull-up is off as the pull-down comes on
Nmn_nor_in pu_on inb vss vss nmos_lvt l=20n nfin=40
* enable only, static
Nmn_nor_en pu_on enb vss vss nmos_lvt l=20n nfin=1

* pull-down path, nand(inb, en)
* series pair, 48 fins each, sets when the pull-down turns on
Nmn_nand_in pd_off inb nand_mid vss nmos_lvt l=20n nfin=48
Nmn_nand_en nand_mid en vss vss nmos_lvt l=20n nfin=48
* 44 fins: pd falls with pu_n on a pad rise
Nmp_nand_in pd_off inb vdd vdd pmos_lvt l=20n nfin=44
* enable only, static
Nmp_nand_en pd_off en vdd vdd pmos_lvt l=20n nfin=1

* final inverters
* pu_n carries 540 pull-up fins (about 36 fF), 11 ps edges at ss
Nmn_pu pu_n pu_on vss vss nmos_lvt l=20n nfin=150
Nmp_pu pu_n pu_on vdd vdd pmos_lvt l=20n nfin=150
* pd carries 380 pull-down fins (about 25 fF)
Nmn_pd pd pd_off vss vss nmos_lvt l=20n nfin=110
Nmp_pd pd pd_off vdd vdd pmos_lvt l=20n nfin=120

* wire loads
Cw_inb inb vss {0.15e-15*wscale}
Cw_enb enb vss {0.15e-15*wscale}
Cw_nor_mid nor_mid vss {0.15e-15*wscale}
Cw_nand_mid nand_mid vss {0.15e-15*wscale}
Cw_pu_on pu_on vss {0.15e-15*wscale}
Cw_pd_off pd_off vss {0.15e-15*wscale}
.ends predriver
