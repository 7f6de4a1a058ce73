* staircase_slice: whole DQ transmitter, channel and receive termination, one level held at a time
* Run from a folder holding staircase_input.sp (header, netlist, words, codes, trim, stop).
.include staircase_input.sp
.include ../spice/tx_slice.sp
.include ../channel/channel.sp

* supplies
* Started from zero with ramped supplies, as the lane is, so both see the same start-up
Vdd vdd 0 PWL(0 0 50p {vdd})
Vterm vdd_term 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* bench clocks, 5 GHz, 54 % duty, Q 8 ps late, behind 50 ohm
* Each is a B source whose edges are tanh steps of 12 ps 10-90 % (tau 5.46 ps), centred where
* the 15 ps ramps of a PULSE would be; a PULSE corner is a breakpoint after which ngspice cuts
* its step to a tenth. clock(p, r, f) is high from r to f within the 200 ps period, the pulse
* one period either side included so that one running past the period's end is whole.
.param tau=5.4614p period=200p
.func pulse_at(p, r, f) {0.5*(tanh((p-r)/tau) - tanh((p-f)/tau))}
.func clock(p, r, f) {pulse_at(p, r-period, f-period) + pulse_at(p, r, f) + pulse_at(p, r+period, f+period)}
.func phase(t) {t - period*floor(t/period)}
Bci clk_i_src 0 V={vdd}*clock(phase(time), 100p, 208p)
Rci clk_i_src clk_i 50
Cw_clk_i clk_i 0 {10e-15*wscale}
Bcib clk_ib_src 0 V={vdd}*clock(phase(time), 8p, 100p)
Rcib clk_ib_src clk_ib 50
Cw_clk_ib clk_ib 0 {10e-15*wscale}
Bcq clk_q_src 0 V={vdd}*clock(phase(time), 158p, 266p)
Rcq clk_q_src clk_q 50
Cw_clk_q clk_q 0 {10e-15*wscale}
Bcqb clk_qb_src 0 V={vdd}*clock(phase(time), 66p, 158p)
Rcqb clk_qb_src clk_qb 50
Cw_clk_qb clk_qb 0 {10e-15*wscale}

* reset, released at 0.25 ns, so that the dividers start near 0.55 ns as in the lane
Vrst rst_src 0 PWL(0 {vdd} 242.5p {vdd} 257.5p 0)
Rrst rst_src rst 100
Cw_rst rst 0 {2e-15*wscale}

* transmit reset retiming, with its route to the nine pins and the eight other dividers
Xrelease clk_i rst rst_tx vdd 0 reset_retime
Cw_rst_tx rst_tx 0 {10e-15*wscale}
Cdividers rst_tx 0 0.96f

* word bus from 100 ohm bench sources
.subckt word_wire source bit
Rsource source bit 100
Cwire bit 0 {2e-15*wscale}
.ends word_wire
Xwm15 wm15_src wm15 word_wire
Xwm14 wm14_src wm14 word_wire
Xwm13 wm13_src wm13 word_wire
Xwm12 wm12_src wm12 word_wire
Xwm11 wm11_src wm11 word_wire
Xwm10 wm10_src wm10 word_wire
Xwm9 wm9_src wm9 word_wire
Xwm8 wm8_src wm8 word_wire
Xwm7 wm7_src wm7 word_wire
Xwm6 wm6_src wm6 word_wire
Xwm5 wm5_src wm5 word_wire
Xwm4 wm4_src wm4 word_wire
Xwm3 wm3_src wm3 word_wire
Xwm2 wm2_src wm2 word_wire
Xwm1 wm1_src wm1 word_wire
Xwm0 wm0_src wm0 word_wire
Xwl15 wl15_src wl15 word_wire
Xwl14 wl14_src wl14 word_wire
Xwl13 wl13_src wl13 word_wire
Xwl12 wl12_src wl12 word_wire
Xwl11 wl11_src wl11 word_wire
Xwl10 wl10_src wl10 word_wire
Xwl9 wl9_src wl9 word_wire
Xwl8 wl8_src wl8 word_wire
Xwl7 wl7_src wl7 word_wire
Xwl6 wl6_src wl6 word_wire
Xwl5 wl5_src wl5 word_wire
Xwl4 wl4_src wl4 word_wire
Xwl3 wl3_src wl3 word_wire
Xwl2 wl2_src wl2 word_wire
Xwl1 wl1_src wl1 word_wire
Xwl0 wl0_src wl0 word_wire

* DQ transmitter, de-emphasis off, detector switch open
Xtx wm15 wm14 wm13 wm12 wm11 wm10 wm9 wm8 wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ clk_i clk_q clk_ib clk_qb rst_tx
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ trim2 trim1 trim0 0 0 0 0 txpad bus clk1g25 vdd 0 tx_slice
Cbus bus 0 2f
Clogic clk1g25 0 5f

* quiet neighbours, idle high behind 40 ohm and terminated at the far pad
Ragg_a vdd near_a 40
Cpadnear_a near_a 0 150f
Cpadfar_a far_a 0 150f
Rterm_a far_a vdd_term 40
Ragg_b vdd near_b 40
Cpadnear_b near_b 0 150f
Cpadfar_b far_b 0 150f
Rterm_b far_b vdd_term 40

* channel
Xchannel near_a txpad near_b far_a rxpad far_b channel3

* receive pad
Cpad_rx rxpad 0 150f
Xterm rxpad hi vdd_term 0 termination

* KLU, as in the lane deck; the 2 ps maximum step also as there
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save txpad rxpad
tran 1p $&stop 0 2p uic
wrdata staircase.txt txpad rxpad
rusage all
quit
.endc
.end
