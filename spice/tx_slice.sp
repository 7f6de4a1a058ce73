* tx_slice: one POD PAM-4 transmitter pin (DQ or forwarded clock)
.subckt tx_slice m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ clk_i clk_q clk_ib clk_qb reset
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ trim2 trim1 trim0 de2 de1 de0 sel pad bus clk1g25 vdd vss

* phase correction, one line a phase
Xline0 clk_i  dl0 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 trim2 trim1 trim0 vdd vss delay_line
Xline1 clk_q  dl1 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 trim2 trim1 trim0 vdd vss delay_line
Xline2 clk_ib dl2 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 trim2 trim1 trim0 vdd vss delay_line
Xline3 clk_qb dl3 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 trim2 trim1 trim0 vdd vss delay_line
Xbuf0 dl0 ck0 ckb0 vdd vss phase_buffer
Xbuf1 dl1 ck1 ckb1 vdd vss phase_buffer
Xbuf2 dl2 ck2 ckb2 vdd vss phase_buffer
Xbuf3 dl3 ck3 ckb3 vdd vss phase_buffer

* word clocks
Xdiv ck0 reset clk2g5 clk1g25 vdd vss clock_divider

* 16:4 serializers
Xsermsb m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ clk1g25 clk2g5 ck3 ck2 ck1 ck0 mq3 mq2 mq1 mq0 vdd vss serializer
Xserlsb l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ clk1g25 clk2g5 ck3 ck2 ck1 ck0 lq3 lq2 lq1 lq0 vdd vss serializer

* phase load balance
* The serializers clock their slot latches on ck1 and ck3 and the divider hangs on ck0, so ck1
* rose 0.53 ps after ck2 at tt. These gates load ck0, ck2 and ck3 until each rises with ck1,
* which carries 20 PMOS and 12 NMOS fins of latch clock gates (doc/notes/transmit-clock-load.md).
Nmn_balance0 vss ck0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: with the divider's 20 fins, ck0 rises with ck1
Nmp_balance0 vdd ck0 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as the NMOS
Nmn_balance2 vss ck2 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: the serializers' NMOS clock fins on ck1
Nmp_balance2 vdd ck2 vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: the serializers' PMOS clock fins on ck1
Nmp_balance3 vdd ck3 vdd vdd pmos_lvt l=20n nfin=13 $ 13 fins: ck3's latch gates are mostly NMOS, which load a rising edge less

* thermometer retimers
* Slot i is retimed on ck<i+2>, the edge that closes its de-emphasis window, so both of its
* windows fall inside one retimer cycle.
Xret0 mq0 lq0 ck2 t2_0 t1_0 t0_0 em0 vdd vss retimer
Xret1 mq1 lq1 ck3 t2_1 t1_1 t0_1 em1 vdd vss retimer
Xret2 mq2 lq2 ck0 t2_2 t1_2 t0_2 em2 vdd vss retimer
Xret3 mq3 lq3 ck1 t2_3 t1_3 t0_3 em3 vdd vss retimer

* segment muxes
Xmux0 t0_3 t0_2 t0_1 t0_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg0 vdd vss mux4
Xmux1 t1_3 t1_2 t1_1 t1_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg1 vdd vss mux4
Xmux2 t2_3 t2_2 t2_1 t2_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg2 vdd vss mux4

* de-emphasis mux, clocks turned one phase: slot i's bit goes out in window i+1
Xmuxe em3 em2 em1 em0 ck0 ck3 ck2 ck1 ckb0 ckb3 ckb2 ckb1 segem vdd vss mux4

* predrivers and output stage
Xpre0 seg0  vdd pun0 pd0 vdd vss predriver
Xpre1 seg1  vdd pun1 pd1 vdd vss predriver
Xpre2 seg2  vdd pun2 pd2 vdd vss predriver
Xpree segem vdd pune pde vdd vss predriver
Xseg0 pun0 pd0 pad vdd vss driver_segment
Xseg1 pun1 pd1 pad vdd vss driver_segment
Xseg2 pun2 pd2 pad vdd vss driver_segment
Xsege pune pde de2 de1 de0 pad vdd vss deemphasis_segment
Xtap pad sel bus vdd vss detector_switch

* pad and ESD
Cpad pad vss 150f

* wires between blocks
Cw_dl0 dl0 vss {1e-15*wscale}
Cw_dl1 dl1 vss {1e-15*wscale}
Cw_dl2 dl2 vss {1e-15*wscale}
Cw_dl3 dl3 vss {1e-15*wscale}
Cw_ck0 ck0 vss {1e-15*wscale}
Cw_ck1 ck1 vss {1e-15*wscale}
Cw_ck2 ck2 vss {1e-15*wscale}
Cw_ck3 ck3 vss {1e-15*wscale}
Cw_ckb0 ckb0 vss {1e-15*wscale}
Cw_ckb1 ckb1 vss {1e-15*wscale}
Cw_ckb2 ckb2 vss {1e-15*wscale}
Cw_ckb3 ckb3 vss {1e-15*wscale}
Cw_clk2g5 clk2g5 vss {1e-15*wscale}
Cw_clk1g25 clk1g25 vss {1e-15*wscale}
Cw_mq0 mq0 vss {1e-15*wscale}
Cw_mq1 mq1 vss {1e-15*wscale}
Cw_mq2 mq2 vss {1e-15*wscale}
Cw_mq3 mq3 vss {1e-15*wscale}
Cw_lq0 lq0 vss {1e-15*wscale}
Cw_lq1 lq1 vss {1e-15*wscale}
Cw_lq2 lq2 vss {1e-15*wscale}
Cw_lq3 lq3 vss {1e-15*wscale}
Cw_t0_0 t0_0 vss {1e-15*wscale}
Cw_t0_1 t0_1 vss {1e-15*wscale}
Cw_t0_2 t0_2 vss {1e-15*wscale}
Cw_t0_3 t0_3 vss {1e-15*wscale}
Cw_t1_0 t1_0 vss {1e-15*wscale}
Cw_t1_1 t1_1 vss {1e-15*wscale}
Cw_t1_2 t1_2 vss {1e-15*wscale}
Cw_t1_3 t1_3 vss {1e-15*wscale}
Cw_t2_0 t2_0 vss {1e-15*wscale}
Cw_t2_1 t2_1 vss {1e-15*wscale}
Cw_t2_2 t2_2 vss {1e-15*wscale}
Cw_t2_3 t2_3 vss {1e-15*wscale}
Cw_em0 em0 vss {1e-15*wscale}
Cw_em1 em1 vss {1e-15*wscale}
Cw_em2 em2 vss {1e-15*wscale}
Cw_em3 em3 vss {1e-15*wscale}
Cw_seg0 seg0 vss {1e-15*wscale}
Cw_seg1 seg1 vss {1e-15*wscale}
Cw_seg2 seg2 vss {1e-15*wscale}
Cw_segem segem vss {1e-15*wscale}
Cw_pun0 pun0 vss {1e-15*wscale}
Cw_pun1 pun1 vss {1e-15*wscale}
Cw_pun2 pun2 vss {1e-15*wscale}
Cw_pune pune vss {1e-15*wscale}
Cw_pd0 pd0 vss {1e-15*wscale}
Cw_pd1 pd1 vss {1e-15*wscale}
Cw_pd2 pd2 vss {1e-15*wscale}
Cw_pde pde vss {1e-15*wscale}
.ends tx_slice
