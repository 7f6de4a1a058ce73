* clock_divider: ck0 divided by 2 and 4 with a retimed reset
.subckt clock_divider ck0 reset clk2g5 clk1g25 vdd vss

* local clock complement
* 3 fins: eight C2MOS clock gates, 14 fins or about 0.8 fF (inverter table)
Nmn_ckb ckb ck0 vss vss nmos_lvt l=20n nfin=3
Nmp_ckb ckb ck0 vdd vdd pmos_lvt l=20n nfin=3

* reset retiming, master transparent while ck0 is low
* 1 fin: the reset path has a whole half period to settle
Nmp_rm_d rm_p reset vdd vdd pmos_lvt l=20n nfin=1
Nmp_rm_c rm ck0 rm_p vdd pmos_lvt l=20n nfin=1
Nmn_rm_c rm ckb rm_n vss nmos_lvt l=20n nfin=1
Nmn_rm_d rm_n reset vss vss nmos_lvt l=20n nfin=1

* reset retiming, slave transparent while ck0 is high
* 1 fin, as the master
Nmp_rs_d rs_p rm vdd vdd pmos_lvt l=20n nfin=1
Nmp_rs_c rs ckb rs_p vdd pmos_lvt l=20n nfin=1
Nmn_rs_c rs ck0 rs_n vss nmos_lvt l=20n nfin=1
Nmn_rs_d rs_n rm vss vss nmos_lvt l=20n nfin=1
* 2 fins: rstb fans out to three master gates
Nmn_rstb rstb rs vss vss nmos_lvt l=20n nfin=2
Nmp_rstb rstb rs vdd vdd pmos_lvt l=20n nfin=2

* The counter runs on the falling edge of ck0, half a period after the reset retiming,
* so that the serializer samples the divided clocks well away from their edges.

* 2.5 GHz stage, a_next = not a while rstb is high
* 2 fins in every counter master and slave: the outputs follow the ck0 falling edge by
* 23 to 41 ps from ff to ss, well inside the 200 ps loop (lane bench)
Nmp_am_a am_p ab vdd vdd pmos_lvt l=20n nfin=2
Nmp_am_r am_p rstb vdd vdd pmos_lvt l=20n nfin=2
Nmp_am_c am ckb am_p vdd pmos_lvt l=20n nfin=2
Nmn_am_c am ck0 am_n1 vss nmos_lvt l=20n nfin=2
Nmn_am_a am_n1 ab am_n2 vss nmos_lvt l=20n nfin=2
Nmn_am_r am_n2 rstb vss vss nmos_lvt l=20n nfin=2
Nmp_as_d as_p am vdd vdd pmos_lvt l=20n nfin=2
Nmp_as_c as ck0 as_p vdd pmos_lvt l=20n nfin=2
Nmn_as_c as ckb as_n vss nmos_lvt l=20n nfin=2
Nmn_as_d as_n am vss vss nmos_lvt l=20n nfin=2
* 2 fins: the feedback gates and the output stage
Nmn_ab ab as vss vss nmos_lvt l=20n nfin=2
Nmp_ab ab as vdd vdd pmos_lvt l=20n nfin=2

* 1.25 GHz stage, two-bit Johnson counter, x_next = not y
* 2 fins, as the 2.5 GHz stage
Nmp_xm_y xm_p yb vdd vdd pmos_lvt l=20n nfin=2
Nmp_xm_r xm_p rstb vdd vdd pmos_lvt l=20n nfin=2
Nmp_xm_c xm ckb xm_p vdd pmos_lvt l=20n nfin=2
Nmn_xm_c xm ck0 xm_n1 vss nmos_lvt l=20n nfin=2
Nmn_xm_y xm_n1 yb xm_n2 vss nmos_lvt l=20n nfin=2
Nmn_xm_r xm_n2 rstb vss vss nmos_lvt l=20n nfin=2
Nmp_xs_d xs_p xm vdd vdd pmos_lvt l=20n nfin=2
Nmp_xs_c xs ck0 xs_p vdd pmos_lvt l=20n nfin=2
Nmn_xs_c xs ckb xs_n vss nmos_lvt l=20n nfin=2
Nmn_xs_d xs_n xm vss vss nmos_lvt l=20n nfin=2
* 3 fins: drives the 12-fin output stage
Nmn_xb xb xs vss vss nmos_lvt l=20n nfin=3
Nmp_xb xb xs vdd vdd pmos_lvt l=20n nfin=3

* y_next = x, taken from the clk1g25 output
* 2 fins, as the 2.5 GHz stage
Nmp_ym_x ym_p clk1g25 vdd vdd pmos_lvt l=20n nfin=2
Nmp_ym_r ym_p rstb vdd vdd pmos_lvt l=20n nfin=2
Nmp_ym_c ym ckb ym_p vdd pmos_lvt l=20n nfin=2
Nmn_ym_c ym ck0 ym_n1 vss nmos_lvt l=20n nfin=2
Nmn_ym_x ym_n1 clk1g25 ym_n2 vss nmos_lvt l=20n nfin=2
Nmn_ym_r ym_n2 rstb vss vss nmos_lvt l=20n nfin=2
Nmp_ys_d ys_p ym vdd vdd pmos_lvt l=20n nfin=2
Nmp_ys_c ys ck0 ys_p vdd pmos_lvt l=20n nfin=2
Nmn_ys_c ys ckb ys_n vss nmos_lvt l=20n nfin=2
Nmn_ys_d ys_n ym vss vss nmos_lvt l=20n nfin=2
* 1 fin: one master input
Nmn_yb yb ys vss vss nmos_lvt l=20n nfin=1
Nmp_yb yb ys vdd vdd pmos_lvt l=20n nfin=1

* output stages
* 6 fins: two serializers and wire, about 2.6 fF, in 6 ps at tt (inverter table)
Nmn_clk2g5 clk2g5 ab vss vss nmos_lvt l=20n nfin=6
Nmp_clk2g5 clk2g5 ab vdd vdd pmos_lvt l=20n nfin=6
* 12 fins: two serializers, the logic's 5 fF and wire, about 11 fF, in 12 ps at tt (inverter table)
Nmn_clk1g25 clk1g25 xb vss vss nmos_lvt l=20n nfin=12
Nmp_clk1g25 clk1g25 xb vdd vdd pmos_lvt l=20n nfin=12

* wire loads
Cw_ckb ckb vss {0.15e-15*wscale}
Cw_rm_p rm_p vss {0.15e-15*wscale}
Cw_rm_n rm_n vss {0.15e-15*wscale}
Cw_rm rm vss {0.15e-15*wscale}
Cw_rs_p rs_p vss {0.15e-15*wscale}
Cw_rs_n rs_n vss {0.15e-15*wscale}
Cw_rs rs vss {0.15e-15*wscale}
Cw_rstb rstb vss {0.15e-15*wscale}
Cw_am_p am_p vss {0.15e-15*wscale}
Cw_am_n1 am_n1 vss {0.15e-15*wscale}
Cw_am_n2 am_n2 vss {0.15e-15*wscale}
Cw_am am vss {0.15e-15*wscale}
Cw_as_p as_p vss {0.15e-15*wscale}
Cw_as_n as_n vss {0.15e-15*wscale}
Cw_as as vss {0.15e-15*wscale}
Cw_ab ab vss {0.15e-15*wscale}
Cw_xm_p xm_p vss {0.15e-15*wscale}
Cw_xm_n1 xm_n1 vss {0.15e-15*wscale}
Cw_xm_n2 xm_n2 vss {0.15e-15*wscale}
Cw_xm xm vss {0.15e-15*wscale}
Cw_xs_p xs_p vss {0.15e-15*wscale}
Cw_xs_n xs_n vss {0.15e-15*wscale}
Cw_xs xs vss {0.15e-15*wscale}
Cw_xb xb vss {0.15e-15*wscale}
Cw_ym_p ym_p vss {0.15e-15*wscale}
Cw_ym_n1 ym_n1 vss {0.15e-15*wscale}
Cw_ym_n2 ym_n2 vss {0.15e-15*wscale}
Cw_ym ym vss {0.15e-15*wscale}
Cw_ys_p ys_p vss {0.15e-15*wscale}
Cw_ys_n ys_n vss {0.15e-15*wscale}
Cw_ys ys vss {0.15e-15*wscale}
Cw_yb yb vss {0.15e-15*wscale}
.ends clock_divider
