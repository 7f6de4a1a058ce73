* model block run: DQ transmitter pad responses into the coupled channel and termination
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
* the other detector switches and the logic clock input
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

* KLU: the same Newton iterations as the default solver, about a fifth less time (lane deck)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save txpad rxpad
tran 1p 6.9n 0 2p uic
rusage all
wrdata dq_pad.txt txpad rxpad
quit
.endc
.end
