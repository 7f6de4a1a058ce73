* model block run: DQ transmitter on a PRBS into the coupled channel, termination and the twelve slicers
.include blocks.inc
.include stimulus.inc

* supplies
Vdd_tx vdd_tx 0 PWL(0 0 50p {vdd})
Vdd_rx vdd_rx 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* transmitter; words, clocks, reset, codes and de-emphasis come from stimulus.inc
Xtx wm15 wm14 wm13 wm12 wm11 wm10 wm9 wm8 wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ clk_i clk_q clk_ib clk_qb rst_tx
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ trim2 trim1 trim0 de2 de1 de0 0 txpad bus clk1g25 vdd_tx 0 tx_slice
Cbus bus 0 2f
Clogic clk1g25 0 5f

* quiet neighbours: 40 ohm bench sources at mid-swing, pads and terminations at both ends
Vquiet_a quiet_a 0 PWL(0 0 50p {vdd/2})
Vquiet_b quiet_b 0 PWL(0 0 50p {vdd/2})
Rsource_a quiet_a near_a 40
Rsource_b quiet_b near_b 40
Cpad_near_a near_a 0 150f
Cpad_near_b near_b 0 150f
Cpad_far_a far_a 0 150f
Cpad_far_b far_b 0 150f
Rterm_a far_a vdd_rx 40
Rterm_b far_b vdd_rx 40

* channel, receive pad and termination
Xchannel near_a txpad near_b far_a rxpad far_b channel3
Cpad_rx rxpad 0 150f
Xterm rxpad hi vdd_rx 0 termination

* thresholds; codes and the outputs' initial levels come from stimulus.inc
Xladder h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0 0 0 0 rxpad vrefh vrefm vrefl vdd_rx 0 reference_ladder

* slicer clocks: the other seven pins' slicers load each phase as in the receiver
Cpins0 sck0 0 {21*0.63e-15}
Cpins1 sck1 0 {21*0.63e-15}
Cpins2 sck2 0 {21*0.63e-15}
Cpins3 sck3 0 {21*0.63e-15}

* slicers, four phases by three thresholds, on the receive pad
Xsa0l rxpad vrefl sck0 vdd_rx 0 0 0 0 0 0 op0l on0l vdd_rx 0 strongarm
Xsr0l op0l on0l q0l qb0l vdd_rx 0 sr_latch
Xsa0m rxpad vrefm sck0 vdd_rx 0 0 0 0 0 0 op0m on0m vdd_rx 0 strongarm
Xsr0m op0m on0m q0m qb0m vdd_rx 0 sr_latch
Xsa0h rxpad vrefh sck0 vdd_rx 0 0 0 0 0 0 op0h on0h vdd_rx 0 strongarm
Xsr0h op0h on0h q0h qb0h vdd_rx 0 sr_latch
Xsa1l rxpad vrefl sck1 vdd_rx 0 0 0 0 0 0 op1l on1l vdd_rx 0 strongarm
Xsr1l op1l on1l q1l qb1l vdd_rx 0 sr_latch
Xsa1m rxpad vrefm sck1 vdd_rx 0 0 0 0 0 0 op1m on1m vdd_rx 0 strongarm
Xsr1m op1m on1m q1m qb1m vdd_rx 0 sr_latch
Xsa1h rxpad vrefh sck1 vdd_rx 0 0 0 0 0 0 op1h on1h vdd_rx 0 strongarm
Xsr1h op1h on1h q1h qb1h vdd_rx 0 sr_latch
Xsa2l rxpad vrefl sck2 vdd_rx 0 0 0 0 0 0 op2l on2l vdd_rx 0 strongarm
Xsr2l op2l on2l q2l qb2l vdd_rx 0 sr_latch
Xsa2m rxpad vrefm sck2 vdd_rx 0 0 0 0 0 0 op2m on2m vdd_rx 0 strongarm
Xsr2m op2m on2m q2m qb2m vdd_rx 0 sr_latch
Xsa2h rxpad vrefh sck2 vdd_rx 0 0 0 0 0 0 op2h on2h vdd_rx 0 strongarm
Xsr2h op2h on2h q2h qb2h vdd_rx 0 sr_latch
Xsa3l rxpad vrefl sck3 vdd_rx 0 0 0 0 0 0 op3l on3l vdd_rx 0 strongarm
Xsr3l op3l on3l q3l qb3l vdd_rx 0 sr_latch
Xsa3m rxpad vrefm sck3 vdd_rx 0 0 0 0 0 0 op3m on3m vdd_rx 0 strongarm
Xsr3m op3m on3m q3m qb3m vdd_rx 0 sr_latch
Xsa3h rxpad vrefh sck3 vdd_rx 0 0 0 0 0 0 op3h on3h vdd_rx 0 strongarm
Xsr3h op3h on3h q3h qb3h vdd_rx 0 sr_latch

* decision flops of the logic
Cq0l q0l 0 1f
Cq0m q0m 0 1f
Cq0h q0h 0 1f
Cq1l q1l 0 1f
Cq1m q1m 0 1f
Cq1h q1h 0 1f
Cq2l q2l 0 1f
Cq2m q2m 0 1f
Cq2h q2h 0 1f
Cq3l q3l 0 1f
Cq3m q3m 0 1f
Cq3h q3h 0 1f

* wires
Cw_vrefh vrefh 0 {1e-15*wscale}
Cw_vrefm vrefm 0 {1e-15*wscale}
Cw_vrefl vrefl 0 {1e-15*wscale}
Cw_sck0 sck0 0 {1e-15*wscale}
Cw_sck1 sck1 0 {1e-15*wscale}
Cw_sck2 sck2 0 {1e-15*wscale}
Cw_sck3 sck3 0 {1e-15*wscale}
Cw_op0l op0l 0 {1e-15*wscale}
Cw_on0l on0l 0 {1e-15*wscale}
Cw_q0l q0l 0 {1e-15*wscale}
Cw_qb0l qb0l 0 {1e-15*wscale}
Cw_op0m op0m 0 {1e-15*wscale}
Cw_on0m on0m 0 {1e-15*wscale}
Cw_q0m q0m 0 {1e-15*wscale}
Cw_qb0m qb0m 0 {1e-15*wscale}
Cw_op0h op0h 0 {1e-15*wscale}
Cw_on0h on0h 0 {1e-15*wscale}
Cw_q0h q0h 0 {1e-15*wscale}
Cw_qb0h qb0h 0 {1e-15*wscale}
Cw_op1l op1l 0 {1e-15*wscale}
Cw_on1l on1l 0 {1e-15*wscale}
Cw_q1l q1l 0 {1e-15*wscale}
Cw_qb1l qb1l 0 {1e-15*wscale}
Cw_op1m op1m 0 {1e-15*wscale}
Cw_on1m on1m 0 {1e-15*wscale}
Cw_q1m q1m 0 {1e-15*wscale}
Cw_qb1m qb1m 0 {1e-15*wscale}
Cw_op1h op1h 0 {1e-15*wscale}
Cw_on1h on1h 0 {1e-15*wscale}
Cw_q1h q1h 0 {1e-15*wscale}
Cw_qb1h qb1h 0 {1e-15*wscale}
Cw_op2l op2l 0 {1e-15*wscale}
Cw_on2l on2l 0 {1e-15*wscale}
Cw_q2l q2l 0 {1e-15*wscale}
Cw_qb2l qb2l 0 {1e-15*wscale}
Cw_op2m op2m 0 {1e-15*wscale}
Cw_on2m on2m 0 {1e-15*wscale}
Cw_q2m q2m 0 {1e-15*wscale}
Cw_qb2m qb2m 0 {1e-15*wscale}
Cw_op2h op2h 0 {1e-15*wscale}
Cw_on2h on2h 0 {1e-15*wscale}
Cw_q2h q2h 0 {1e-15*wscale}
Cw_qb2h qb2h 0 {1e-15*wscale}
Cw_op3l op3l 0 {1e-15*wscale}
Cw_on3l on3l 0 {1e-15*wscale}
Cw_q3l q3l 0 {1e-15*wscale}
Cw_qb3l qb3l 0 {1e-15*wscale}
Cw_op3m op3m 0 {1e-15*wscale}
Cw_on3m on3m 0 {1e-15*wscale}
Cw_q3m q3m 0 {1e-15*wscale}
Cw_qb3m qb3m 0 {1e-15*wscale}
Cw_op3h op3h 0 {1e-15*wscale}
Cw_on3h on3h 0 {1e-15*wscale}
Cw_q3h q3h 0 {1e-15*wscale}
Cw_qb3h qb3h 0 {1e-15*wscale}

* KLU: the same Newton iterations as the default solver, about a fifth less time (lane deck)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save txpad rxpad sck0 vrefm
tran 1p 4.5n 0 2p uic
rusage all
wrdata dq_prbs.txt txpad rxpad sck0 vrefm
quit
.endc
.end
