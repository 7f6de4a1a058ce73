* mux4: NAND-type 4:1 quarter-rate multiplexer
.subckt mux4 d3 d2 d1 d0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 out vdd vss

* slot branches, sel<i> low while ck<i> and ckb<i+1> are high and d<i> is high
* 6-fin stacks: sel falls in about 6 ps at tt into the nand4 and wire (NAND table, nand3)
* ck<i> sits at the top of each stack because it is the last input to rise.
* 8-fin ckb pull-up: its rise ends the previous slot. At 8 fins the rise/fall difference moves
* least between ss and ff (mux4 bench sweep).
* 1-fin ck and data pull-ups only hold sel high outside the window
Nmn_ck0 sel0 ck0 mid0a vss nmos_lvt l=20n nfin=6
Nmn_ckb1 mid0a ckb1 mid0b vss nmos_lvt l=20n nfin=6
Nmn_d0 mid0b d0 vss vss nmos_lvt l=20n nfin=6
Nmp_ckb1 sel0 ckb1 vdd vdd pmos_lvt l=20n nfin=8
Nmp_ck0 sel0 ck0 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d0 sel0 d0 vdd vdd pmos_lvt l=20n nfin=1

* 6/8/1 fins as slot 0
Nmn_ck1 sel1 ck1 mid1a vss nmos_lvt l=20n nfin=6
Nmn_ckb2 mid1a ckb2 mid1b vss nmos_lvt l=20n nfin=6
Nmn_d1 mid1b d1 vss vss nmos_lvt l=20n nfin=6
Nmp_ckb2 sel1 ckb2 vdd vdd pmos_lvt l=20n nfin=8
Nmp_ck1 sel1 ck1 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d1 sel1 d1 vdd vdd pmos_lvt l=20n nfin=1

* 6/8/1 fins as slot 0
Nmn_ck2 sel2 ck2 mid2a vss nmos_lvt l=20n nfin=6
Nmn_ckb3 mid2a ckb3 mid2b vss nmos_lvt l=20n nfin=6
Nmn_d2 mid2b d2 vss vss nmos_lvt l=20n nfin=6
Nmp_ckb3 sel2 ckb3 vdd vdd pmos_lvt l=20n nfin=8
Nmp_ck2 sel2 ck2 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d2 sel2 d2 vdd vdd pmos_lvt l=20n nfin=1

* 6/8/1 fins as slot 0
Nmn_ck3 sel3 ck3 mid3a vss nmos_lvt l=20n nfin=6
Nmn_ckb0 mid3a ckb0 mid3b vss nmos_lvt l=20n nfin=6
Nmn_d3 mid3b d3 vss vss nmos_lvt l=20n nfin=6
Nmp_ckb0 sel3 ckb0 vdd vdd pmos_lvt l=20n nfin=8
Nmp_ck3 sel3 ck3 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d3 sel3 d3 vdd vdd pmos_lvt l=20n nfin=1

* combining nand4
* The pull-down is two stacks in opposite order, so each branch sees the same mean stack
* position. With one stack the four boundaries differed by 4 ps (doc/notes/mux4-stack-order.md).
* 4-fin outer and 3-fin middle devices: the middle ones carry more stack charge, and 3 fins
* keep the four slot boundaries within 1.2 ps of each other (mux4 bench sweep)
Nmn_up3 merge sel3 up2 vss nmos_lvt l=20n nfin=4
Nmn_up2 up2 sel2 up1 vss nmos_lvt l=20n nfin=3
Nmn_up1 up1 sel1 up0 vss nmos_lvt l=20n nfin=3
Nmn_up0 up0 sel0 vss vss nmos_lvt l=20n nfin=4
Nmn_down0 merge sel0 down1 vss nmos_lvt l=20n nfin=4
Nmn_down1 down1 sel1 down2 vss nmos_lvt l=20n nfin=3
Nmn_down2 down2 sel2 down3 vss nmos_lvt l=20n nfin=3
Nmn_down3 down3 sel3 vss vss nmos_lvt l=20n nfin=4
* 4 fins: 2.8 ps/fF rise into the 9-fin buffer (inverter table, tt)
Nmp_or3 merge sel3 vdd vdd pmos_lvt l=20n nfin=4
Nmp_or2 merge sel2 vdd vdd pmos_lvt l=20n nfin=4
Nmp_or1 merge sel1 vdd vdd pmos_lvt l=20n nfin=4
Nmp_or0 merge sel0 vdd vdd pmos_lvt l=20n nfin=4

* output buffer
* 6-fin pull-down: its fall leads the rising output, and 6 fins bring the rise/fall difference at
* every boundary within 0.9 ps at tt, ss and ff behind the phase_buffer (mux4 bench sweep)
Nmn_buf mergeb merge vss vss nmos_lvt l=20n nfin=6
* 5 fins: a fanout of about 2.5 to the output stage (inverter table)
Nmp_buf mergeb merge vdd vdd pmos_lvt l=20n nfin=5
* 10/12 fins: 7.9 ps 10-90 % edge at ss into the predriver and 1 fF of wire (mux4 bench)
Nmn_out out mergeb vss vss nmos_lvt l=20n nfin=10
Nmp_out out mergeb vdd vdd pmos_lvt l=20n nfin=12

* wire loads
Cw_sel0 sel0 vss {0.15e-15*wscale}
Cw_sel1 sel1 vss {0.15e-15*wscale}
Cw_sel2 sel2 vss {0.15e-15*wscale}
Cw_sel3 sel3 vss {0.15e-15*wscale}
Cw_mid0a mid0a vss {0.15e-15*wscale}
Cw_mid0b mid0b vss {0.15e-15*wscale}
Cw_mid1a mid1a vss {0.15e-15*wscale}
Cw_mid1b mid1b vss {0.15e-15*wscale}
Cw_mid2a mid2a vss {0.15e-15*wscale}
Cw_mid2b mid2b vss {0.15e-15*wscale}
Cw_mid3a mid3a vss {0.15e-15*wscale}
Cw_mid3b mid3b vss {0.15e-15*wscale}
Cw_up2 up2 vss {0.15e-15*wscale}
Cw_up1 up1 vss {0.15e-15*wscale}
Cw_up0 up0 vss {0.15e-15*wscale}
Cw_down1 down1 vss {0.15e-15*wscale}
Cw_down2 down2 vss {0.15e-15*wscale}
Cw_down3 down3 vss {0.15e-15*wscale}
Cw_merge merge vss {0.15e-15*wscale}
Cw_mergeb mergeb vss {0.15e-15*wscale}
.ends mux4
