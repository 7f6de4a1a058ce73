* reset_retime: the transmit reset, released once on clk_i for every pin's clock divider
.subckt reset_retime clk reset retimed vdd vss

* Every pin's ck0 rises about 45 to 125 ps after clk_i, by trim, code and corner, so the release
* is taken on the falling edge of clk_i and reaches the dividers about 70 ps later (tt), midway
* between two ck0 rising edges. Assertion passes straight through, so the dividers are held from
* power-up whether clk_i runs or not.

* local clock complement
* 2 fins: four clocked gates of 1 fin and wire, about 0.4 fF, in 4 ps at tt (inverter table)
Nmn_clkb clkb clk vss vss nmos_lvt l=20n nfin=2
Nmp_clkb clkb clk vdd vdd pmos_lvt l=20n nfin=2

* first latch, open while clk is low
* The reset is asynchronous to clk_i. This latch regenerates while clk is high, so a release
* that lands on the rising edge settles within the 100 ps before the second latch closes.
* 1 fin: a whole half period to settle
Nmp_ma_d ma_p reset vdd vdd pmos_lvt l=20n nfin=1
Nmp_ma_c ma clk ma_p vdd pmos_lvt l=20n nfin=1
Nmn_ma_c ma clkb ma_n vss nmos_lvt l=20n nfin=1
Nmn_ma_d ma_n reset vss vss nmos_lvt l=20n nfin=1
* 1 fin: the feedback inverter and the clocked keeper
Nmp_mab mab ma vdd vdd pmos_lvt l=20n nfin=1
Nmn_mab mab ma vss vss nmos_lvt l=20n nfin=1
Nmp_mk_d mk_p mab vdd vdd pmos_lvt l=20n nfin=1
Nmp_mk_c ma clkb mk_p vdd pmos_lvt l=20n nfin=1
Nmn_mk_c ma clk mk_n vss nmos_lvt l=20n nfin=1
Nmn_mk_d mk_n mab vss vss nmos_lvt l=20n nfin=1

* second latch, open while clk is high
* 1 fin, as the first latch
Nmp_s_d s_p ma vdd vdd pmos_lvt l=20n nfin=1
Nmp_s_c s clkb s_p vdd pmos_lvt l=20n nfin=1
Nmn_s_c s clk s_n vss nmos_lvt l=20n nfin=1
Nmn_s_d s_n ma vss vss nmos_lvt l=20n nfin=1

* third latch, open while clk is low, so sb moves on the falling edge
* 1 fin, as the first latch
Nmp_sb_d sb_p s vdd vdd pmos_lvt l=20n nfin=1
Nmp_sb_c sb clk sb_p vdd pmos_lvt l=20n nfin=1
Nmn_sb_c sb clkb sb_n vss nmos_lvt l=20n nfin=1
Nmn_sb_d sb_n s vss vss nmos_lvt l=20n nfin=1

* delay stages
* 1 fin, two in series each way: about 12 ps a stage at tt into the next stage and wire
* (inverter table, doubled resistance). With them the cell releases 73, 99 and 58 ps after clk_i
* falls at tt, ss and ff, into its 11 fF.
Nmp_d1a d1_p sb vdd vdd pmos_lvt l=20n nfin=1
Nmp_d1b d1 sb d1_p vdd pmos_lvt l=20n nfin=1
Nmn_d1b d1 sb d1_n vss nmos_lvt l=20n nfin=1
Nmn_d1a d1_n sb vss vss nmos_lvt l=20n nfin=1
Nmp_d2a d2_p d1 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d2b d2 d1 d2_p vdd pmos_lvt l=20n nfin=1
Nmn_d2b d2 d1 d2_n vss nmos_lvt l=20n nfin=1
Nmn_d2a d2_n d1 vss vss nmos_lvt l=20n nfin=1
* 1 fin: one 2-fin gate
Nmp_d3 d3 d2 vdd vdd pmos_lvt l=20n nfin=1
Nmn_d3 d3 d2 vss vss nmos_lvt l=20n nfin=1

* reset or its retimed copy
* 2 fins: the series pull-up raises held into the 8-fin driver in about 12 ps at tt (NAND table,
* whose series pull-down is its dual)
Nmp_or_r or_p reset vdd vdd pmos_lvt l=20n nfin=2
Nmp_or_d held d3 or_p vdd pmos_lvt l=20n nfin=2
Nmn_or_r held reset vss vss nmos_lvt l=20n nfin=2
Nmn_or_d held d3 vss vss nmos_lvt l=20n nfin=2

* output stage
* 8 fins: nine dividers' reset inputs, about 1 fF, and the 10 fF route to the pins, in 16 ps at
* tt (inverter table)
Nmn_retimed retimed held vss vss nmos_lvt l=20n nfin=8
Nmp_retimed retimed held vdd vdd pmos_lvt l=20n nfin=8

* wire loads
Cw_clkb clkb vss {0.15e-15*wscale}
Cw_ma_p ma_p vss {0.15e-15*wscale}
Cw_ma_n ma_n vss {0.15e-15*wscale}
Cw_ma ma vss {0.15e-15*wscale}
Cw_mab mab vss {0.15e-15*wscale}
Cw_mk_p mk_p vss {0.15e-15*wscale}
Cw_mk_n mk_n vss {0.15e-15*wscale}
Cw_s_p s_p vss {0.15e-15*wscale}
Cw_s_n s_n vss {0.15e-15*wscale}
Cw_s s vss {0.15e-15*wscale}
Cw_sb_p sb_p vss {0.15e-15*wscale}
Cw_sb_n sb_n vss {0.15e-15*wscale}
Cw_sb sb vss {0.15e-15*wscale}
Cw_d1_p d1_p vss {0.15e-15*wscale}
Cw_d1_n d1_n vss {0.15e-15*wscale}
Cw_d1 d1 vss {0.15e-15*wscale}
Cw_d2_p d2_p vss {0.15e-15*wscale}
Cw_d2_n d2_n vss {0.15e-15*wscale}
Cw_d2 d2 vss {0.15e-15*wscale}
Cw_d3 d3 vss {0.15e-15*wscale}
Cw_or_p or_p vss {0.15e-15*wscale}
Cw_held held vss {0.15e-15*wscale}
.ends reset_retime
