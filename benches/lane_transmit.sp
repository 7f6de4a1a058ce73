* lane transmitters, the DQ and the forwarded clock, on the bench clocks with their bench sources
.include ../spice/tx_slice.sp
.include ../spice/ck_slice.sp

* transmit supplies
Vdd_tx vdd_tx 0 PWL(0 0 50p {vdd})
Vdd_txck vdd_txck 0 PWL(0 0 50p {vdd})

* bench clocks, 50 ohm sources
* Each clock net runs to all nine pins, so it carries a 10 fF route. Without it the ff run
* stopped with a time step too small on clk_i.
Rclk_i clk_i_src clk_i 50
Cw_clk_i clk_i 0 {10e-15*wscale}
Rclk_q clk_q_src clk_q 50
Cw_clk_q clk_q 0 {10e-15*wscale}
Rclk_ib clk_ib_src clk_ib 50
Cw_clk_ib clk_ib 0 {10e-15*wscale}
Rclk_qb clk_qb_src clk_qb 50
Cw_clk_qb clk_qb 0 {10e-15*wscale}

* reset and register writes, 100 ohm sources
* A bench net with a source resistor into a lone gate is far stiffer than the time step,
* so every one carries 2 fF of wire.
Rrst rst_src rst 100
Cw_rst rst 0 {2e-15*wscale}
Rde0 de0_src de0 100
Cw_de0 de0 0 {2e-15*wscale}
Rde1 de1_src de1 100
Cw_de1 de1 0 {2e-15*wscale}
Rde2 de2_src de2 100
Cw_de2 de2 0 {2e-15*wscale}

* transmit reset, released on clk_i for all nine pins, with its route to them and the seven
* dividers not in this deck (0.12 fF a reset input at ff, inverter table)
Xrelease clk_i rst rst_tx vdd_txck 0 reset_retime
Cw_rst_tx rst_tx 0 {10e-15*wscale}
Cdividers rst_tx 0 0.84f

* DQ words, 100 ohm sources
Rwm0 wm0_src wm0 100
Cw_wm0 wm0 0 {2e-15*wscale}
Rwm1 wm1_src wm1 100
Cw_wm1 wm1 0 {2e-15*wscale}
Rwm2 wm2_src wm2 100
Cw_wm2 wm2 0 {2e-15*wscale}
Rwm3 wm3_src wm3 100
Cw_wm3 wm3 0 {2e-15*wscale}
Rwm4 wm4_src wm4 100
Cw_wm4 wm4 0 {2e-15*wscale}
Rwm5 wm5_src wm5 100
Cw_wm5 wm5 0 {2e-15*wscale}
Rwm6 wm6_src wm6 100
Cw_wm6 wm6 0 {2e-15*wscale}
Rwm7 wm7_src wm7 100
Cw_wm7 wm7 0 {2e-15*wscale}
Rwm8 wm8_src wm8 100
Cw_wm8 wm8 0 {2e-15*wscale}
Rwm9 wm9_src wm9 100
Cw_wm9 wm9 0 {2e-15*wscale}
Rwm10 wm10_src wm10 100
Cw_wm10 wm10 0 {2e-15*wscale}
Rwm11 wm11_src wm11 100
Cw_wm11 wm11 0 {2e-15*wscale}
Rwm12 wm12_src wm12 100
Cw_wm12 wm12 0 {2e-15*wscale}
Rwm13 wm13_src wm13 100
Cw_wm13 wm13 0 {2e-15*wscale}
Rwm14 wm14_src wm14 100
Cw_wm14 wm14 0 {2e-15*wscale}
Rwm15 wm15_src wm15 100
Cw_wm15 wm15 0 {2e-15*wscale}
Rwl0 wl0_src wl0 100
Cw_wl0 wl0 0 {2e-15*wscale}
Rwl1 wl1_src wl1 100
Cw_wl1 wl1 0 {2e-15*wscale}
Rwl2 wl2_src wl2 100
Cw_wl2 wl2 0 {2e-15*wscale}
Rwl3 wl3_src wl3 100
Cw_wl3 wl3 0 {2e-15*wscale}
Rwl4 wl4_src wl4 100
Cw_wl4 wl4 0 {2e-15*wscale}
Rwl5 wl5_src wl5 100
Cw_wl5 wl5 0 {2e-15*wscale}
Rwl6 wl6_src wl6 100
Cw_wl6 wl6 0 {2e-15*wscale}
Rwl7 wl7_src wl7 100
Cw_wl7 wl7 0 {2e-15*wscale}
Rwl8 wl8_src wl8 100
Cw_wl8 wl8 0 {2e-15*wscale}
Rwl9 wl9_src wl9 100
Cw_wl9 wl9 0 {2e-15*wscale}
Rwl10 wl10_src wl10 100
Cw_wl10 wl10 0 {2e-15*wscale}
Rwl11 wl11_src wl11 100
Cw_wl11 wl11 0 {2e-15*wscale}
Rwl12 wl12_src wl12 100
Cw_wl12 wl12 0 {2e-15*wscale}
Rwl13 wl13_src wl13 100
Cw_wl13 wl13 0 {2e-15*wscale}
Rwl14 wl14_src wl14 100
Cw_wl14 wl14 0 {2e-15*wscale}
Rwl15 wl15_src wl15 100
Cw_wl15 wl15 0 {2e-15*wscale}

* DQ transmitter
Xtxdq wm15 wm14 wm13 wm12 wm11 wm10 wm9 wm8 wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ clk_i clk_q clk_ib clk_qb rst_tx
+ dqc0_5 dqc0_4 dqc0_3 dqc0_2 dqc0_1 dqc0_0 dqc1_5 dqc1_4 dqc1_3 dqc1_2 dqc1_1 dqc1_0
+ dqc2_5 dqc2_4 dqc2_3 dqc2_2 dqc2_1 dqc2_0 dqc3_5 dqc3_4 dqc3_3 dqc3_2 dqc3_1 dqc3_0
+ trim2 trim1 trim0 de2 de1 de0 0 txpad bus_dq clk1g25_dq vdd_tx 0 tx_slice

* forwarded clock, de-emphasis off
Xtxck ckp3 ckp2 ckp1 ckp0 clk_i clk_q clk_ib clk_qb rst_tx
+ ckc0_5 ckc0_4 ckc0_3 ckc0_2 ckc0_1 ckc0_0 ckc1_5 ckc1_4 ckc1_3 ckc1_2 ckc1_1 ckc1_0
+ ckc2_5 ckc2_4 ckc2_3 ckc2_2 ckc2_1 ckc2_0 ckc3_5 ckc3_4 ckc3_3 ckc3_2 ckc3_1 ckc3_0
+ trim2 trim1 trim0 0 0 0 0 txckpad bus_ck clk1g25_ck vdd_txck 0 ck_slice

* detector bus and logic clock loads
Cbus_dq bus_dq 0 2f
Cbus_ck bus_ck 0 2f
Clogic_dq clk1g25_dq 0 5f
Clogic_ck clk1g25_ck 0 5f
