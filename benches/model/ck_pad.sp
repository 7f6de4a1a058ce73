* model block run: clock-lane pad responses into the clock line and termination
.include blocks.inc
.include stimulus.inc

* supplies
Vdd_tx vdd_tx 0 PWL(0 0 50p {vdd})
Vdd_rx vdd_rx 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* clock lane, de-emphasis off, detector switch open; pattern, codes and clocks from stimulus.inc
Xtx p3 p2 p1 p0 clk_i clk_q clk_ib clk_qb rst_tx
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ trim2 trim1 trim0 0 0 0 0 txpad bus clk1g25 vdd_tx 0 ck_slice
Cbus bus 0 2f
Clogic clk1g25 0 5f

* clock line, receive pad and termination
Xline txpad rxpad channel1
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
tran 1p 2.4n 0 2p uic
rusage all
wrdata ck_pad.txt txpad rxpad
quit
.endc
.end
