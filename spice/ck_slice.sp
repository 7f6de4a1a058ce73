* ck_slice: forwarded-clock transmitter, the DQ transmitter without serializers or retimers
.subckt ck_slice p3 p2 p1 p0 clk_i clk_q clk_ib clk_qb reset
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
* With no retimers or serializers here, every ck carries one retimer clock input less than in
* the DQ, and ck1 and ck3 the serializers' clock gates as well. The clock lane's pad timing is
* therefore its own and is not taken from the DQ's.

* word clocks for the logic
Xdiv ck0 reset clk2g5 clk1g25 vdd vss clock_divider

* phase load balance
* The divider hangs on ck0 alone, so ck0 rose 0.34 ps after the other phases at tt. These gates
* load ck1 to ck3 until each rises with ck0 (doc/notes/transmit-clock-load.md).
Nmn_balance1 vss ck1 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: ck1 rises with ck0 and its divider
Nmp_balance1 vdd ck1 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as the NMOS
Nmn_balance2 vss ck2 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: as ck1
Nmp_balance2 vdd ck2 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as ck1
Nmn_balance3 vss ck3 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: as ck1
Nmp_balance3 vdd ck3 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as ck1

* slot data
* Every clock-lane pattern repeats in 4 UI, so slot i holds pattern bit p<i> on MSB and LSB
* alike and needs no serializer. The gates below are the retimer's output stage (from its
* stored bits on) driven by the pattern bits, so each mux data input sees the same gate
* drive and load as in the DQ, and its kickback lands on a real driver.

* slot 0
Nmn_msbb0 msbb0 p0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmp_msbb0 msbb0 p0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmn_lsbb0 lsbb0 p0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmp_lsbb0 lsbb0 p0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmn_t0a0 t0_0 msbb0 t0mid0 vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmn_t0b0 t0mid0 lsbb0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmp_t0a0 t0_0 msbb0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t0b0 t0_0 lsbb0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t2a0 t2mid0 msbb0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmp_t2b0 t2_0 lsbb0 t2mid0 vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmn_t2a0 t2_0 msbb0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t2b0 t2_0 lsbb0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t10 t1_0 msbb0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmp_t10 t1_0 msbb0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmn_em0 em0 t1_0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph
Nmp_em0 em0 t1_0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph

* slot 1
Nmn_msbb1 msbb1 p1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmp_msbb1 msbb1 p1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmn_lsbb1 lsbb1 p1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmp_lsbb1 lsbb1 p1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmn_t0a1 t0_1 msbb1 t0mid1 vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmn_t0b1 t0mid1 lsbb1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmp_t0a1 t0_1 msbb1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t0b1 t0_1 lsbb1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t2a1 t2mid1 msbb1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmp_t2b1 t2_1 lsbb1 t2mid1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmn_t2a1 t2_1 msbb1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t2b1 t2_1 lsbb1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t11 t1_1 msbb1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmp_t11 t1_1 msbb1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmn_em1 em1 t1_1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph
Nmp_em1 em1 t1_1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph

* slot 2
Nmn_msbb2 msbb2 p2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmp_msbb2 msbb2 p2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmn_lsbb2 lsbb2 p2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmp_lsbb2 lsbb2 p2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmn_t0a2 t0_2 msbb2 t0mid2 vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmn_t0b2 t0mid2 lsbb2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmp_t0a2 t0_2 msbb2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t0b2 t0_2 lsbb2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t2a2 t2mid2 msbb2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmp_t2b2 t2_2 lsbb2 t2mid2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmn_t2a2 t2_2 msbb2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t2b2 t2_2 lsbb2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t12 t1_2 msbb2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmp_t12 t1_2 msbb2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmn_em2 em2 t1_2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph
Nmp_em2 em2 t1_2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph

* slot 3
Nmn_msbb3 msbb3 p3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmp_msbb3 msbb3 p3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's msbb
Nmn_lsbb3 lsbb3 p3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmp_lsbb3 lsbb3 p3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the retimer's lsbb
Nmn_t0a3 t0_3 msbb3 t0mid3 vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmn_t0b3 t0mid3 lsbb3 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the retimer's t0 stack
Nmp_t0a3 t0_3 msbb3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t0b3 t0_3 lsbb3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t0 pull-up
Nmp_t2a3 t2mid3 msbb3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmp_t2b3 t2_3 lsbb3 t2mid3 vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the retimer's t2 stack
Nmn_t2a3 t2_3 msbb3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t2b3 t2_3 lsbb3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t2 pull-down
Nmn_t13 t1_3 msbb3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmp_t13 t1_3 msbb3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's t1
Nmn_em3 em3 t1_3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph
Nmp_em3 em3 t1_3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the retimer's deemph

* segment muxes
Xmux0 t0_3 t0_2 t0_1 t0_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg0 vdd vss mux4
Xmux1 t1_3 t1_2 t1_1 t1_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg1 vdd vss mux4
Xmux2 t2_3 t2_2 t2_1 t2_0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 seg2 vdd vss mux4

* de-emphasis mux, clocks turned one phase as in the DQ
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

* local wires of the slot gates
Cw_msbb0 msbb0 vss {0.15e-15*wscale}
Cw_lsbb0 lsbb0 vss {0.15e-15*wscale}
Cw_t0mid0 t0mid0 vss {0.15e-15*wscale}
Cw_t2mid0 t2mid0 vss {0.15e-15*wscale}
Cw_msbb1 msbb1 vss {0.15e-15*wscale}
Cw_lsbb1 lsbb1 vss {0.15e-15*wscale}
Cw_t0mid1 t0mid1 vss {0.15e-15*wscale}
Cw_t2mid1 t2mid1 vss {0.15e-15*wscale}
Cw_msbb2 msbb2 vss {0.15e-15*wscale}
Cw_lsbb2 lsbb2 vss {0.15e-15*wscale}
Cw_t0mid2 t0mid2 vss {0.15e-15*wscale}
Cw_t2mid2 t2mid2 vss {0.15e-15*wscale}
Cw_msbb3 msbb3 vss {0.15e-15*wscale}
Cw_lsbb3 lsbb3 vss {0.15e-15*wscale}
Cw_t0mid3 t0mid3 vss {0.15e-15*wscale}
Cw_t2mid3 t2mid3 vss {0.15e-15*wscale}
.ends ck_slice
