* retimer: captures one slot's MSB and LSB and decodes them to thermometer and de-emphasis bits
.subckt retimer msb lsb ck t2 t1 t0 deemph vdd vss

* local clock complement
* 2 fins: drives the four C2MOS clock gates, about 0.5 fF (inverter table)
Nmn_ckb ckb ck vss vss nmos_lvt l=20n nfin=2
Nmp_ckb ckb ck vdd vdd pmos_lvt l=20n nfin=2

* msb master, transparent while ck is low
* 2 fins each: the latch node is one gate and one wire, well under 10 ps at ss
Nmp_msb_d msb_pa msb vdd vdd pmos_lvt l=20n nfin=2
Nmp_msb_c msb_m ck msb_pa vdd pmos_lvt l=20n nfin=2
Nmn_msb_c msb_m ckb msb_na vss nmos_lvt l=20n nfin=2
Nmn_msb_d msb_na msb vss vss nmos_lvt l=20n nfin=2

* msb slave, transparent while ck is high
* 2 fins each, as the master
Nmp_msb_sd msb_sp msb_m vdd vdd pmos_lvt l=20n nfin=2
Nmp_msb_sc msb_s ckb msb_sp vdd pmos_lvt l=20n nfin=2
Nmn_msb_sc msb_s ck msb_sn vss nmos_lvt l=20n nfin=2
Nmn_msb_sd msb_sn msb_m vss vss nmos_lvt l=20n nfin=2

* lsb master
* 2 fins each, as the msb master
Nmp_lsb_d lsb_pa lsb vdd vdd pmos_lvt l=20n nfin=2
Nmp_lsb_c lsb_m ck lsb_pa vdd pmos_lvt l=20n nfin=2
Nmn_lsb_c lsb_m ckb lsb_na vss nmos_lvt l=20n nfin=2
Nmn_lsb_d lsb_na lsb vss vss nmos_lvt l=20n nfin=2

* lsb slave
* 2 fins each, as the msb master
Nmp_lsb_sd lsb_sp lsb_m vdd vdd pmos_lvt l=20n nfin=2
Nmp_lsb_sc lsb_s ckb lsb_sp vdd pmos_lvt l=20n nfin=2
Nmn_lsb_sc lsb_s ck lsb_sn vss nmos_lvt l=20n nfin=2
Nmn_lsb_sd lsb_sn lsb_m vss vss nmos_lvt l=20n nfin=2

* static complements of the stored bits
* 1 fin on purpose: these set the earliest output change, 19 ps after ck at ff, against the
* 10 ps the mux window of the following slot needs (retimer bench)
Nmn_msbb msbb msb_s vss vss nmos_lvt l=20n nfin=1
Nmp_msbb msbb msb_s vdd vdd pmos_lvt l=20n nfin=1
* 1 fin, as msbb
Nmn_lsbb lsbb lsb_s vss vss nmos_lvt l=20n nfin=1
Nmp_lsbb lsbb lsb_s vdd vdd pmos_lvt l=20n nfin=1

* t0 = msb or lsb
* 3 fins in series: about 1.4 fF of mux4 input and wire in about 10 ps at tt (NAND table)
Nmn_t0_a t0 msbb t0_mid vss nmos_lvt l=20n nfin=3
Nmn_t0_b t0_mid lsbb vss vss nmos_lvt l=20n nfin=3
Nmp_t0_a t0 msbb vdd vdd pmos_lvt l=20n nfin=2
Nmp_t0_b t0 lsbb vdd vdd pmos_lvt l=20n nfin=2

* t2 = msb and lsb
* 4 fins in series for the weaker pull-up, 2 fins down (balanced_p_to_n in the inverter table)
Nmp_t2_a t2_mid msbb vdd vdd pmos_lvt l=20n nfin=4
Nmp_t2_b t2 lsbb t2_mid vdd pmos_lvt l=20n nfin=4
Nmn_t2_a t2 msbb vss vss nmos_lvt l=20n nfin=2
Nmn_t2_b t2 lsbb vss vss nmos_lvt l=20n nfin=2

* t1 = msb
* 2 fins: 5.6 ps/fF into about 1.6 fF at tt (inverter table)
Nmn_t1 t1 msbb vss vss nmos_lvt l=20n nfin=2
Nmp_t1 t1 msbb vdd vdd pmos_lvt l=20n nfin=2

* deemph = not msb
* Taken after t1 so that it leaves the retimer no earlier than the other bits, because its
* mux window ends on the very edge that clocks this retimer.
* 2 fins, as t1
Nmn_deemph deemph t1 vss vss nmos_lvt l=20n nfin=2
Nmp_deemph deemph t1 vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_ckb ckb vss {0.15e-15*wscale}
Cw_msb_pa msb_pa vss {0.15e-15*wscale}
Cw_msb_na msb_na vss {0.15e-15*wscale}
Cw_msb_m msb_m vss {0.15e-15*wscale}
Cw_msb_sp msb_sp vss {0.15e-15*wscale}
Cw_msb_sn msb_sn vss {0.15e-15*wscale}
Cw_msb_s msb_s vss {0.15e-15*wscale}
Cw_lsb_pa lsb_pa vss {0.15e-15*wscale}
Cw_lsb_na lsb_na vss {0.15e-15*wscale}
Cw_lsb_m lsb_m vss {0.15e-15*wscale}
Cw_lsb_sp lsb_sp vss {0.15e-15*wscale}
Cw_lsb_sn lsb_sn vss {0.15e-15*wscale}
Cw_lsb_s lsb_s vss {0.15e-15*wscale}
Cw_msbb msbb vss {0.15e-15*wscale}
Cw_lsbb lsbb vss {0.15e-15*wscale}
Cw_t0_mid t0_mid vss {0.15e-15*wscale}
Cw_t2_mid t2_mid vss {0.15e-15*wscale}
.ends retimer
