* model block run: the clock lane at the logic's codes into the receive clock pad, and the receive clock path at seven strobe codes
* and one duty trim code (dt5..dt0 from stimulus.inc)
.include blocks.inc
.include stimulus.inc

* supplies
Vdd_tx vdd_tx 0 PWL(0 0 50p {vdd})
Vdd_rx vdd_rx 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* clock lane, pattern 1010, de-emphasis off; codes, trim, clocks and reset from stimulus.inc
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

* thresholds; the middle tap is every clock receiver's reference, codes from stimulus.inc
Xladder h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0 0 0 0 rxpad vrefh vrefm vrefl vdd_rx 0 reference_ladder
Cw_vrefh vrefh 0 {1e-15*wscale}
Cw_vrefm vrefm 0 {1e-15*wscale}
Cw_vrefl vrefl 0 {1e-15*wscale}

* Every copy's receiver sits on the one receive pad, where the lane has one. The other six
* receivers' inputs add a few fF to the pad's 150 fF.

* receive clock path 0, strobe code on w0_6..w0_0 from stimulus.inc, retimed at the line
Xreceiver_w0 rxpad vrefm full_w0 vdd_rx 0 clock_receiver
Xretime_w0 full_w0 rst w0_6 w0_5 w0_4 w0_3 w0_2 w0_1 w0_0 line6_w0 line5_w0 line4_w0 line3_w0 line2_w0 line1_w0 line0_w0 vdd_rx 0 strobe_retime
Xstrobe_w0 full_w0 delayed_w0 line6_w0 line5_w0 line4_w0 line3_w0 line2_w0 line1_w0 line0_w0 vdd_rx 0 strobe_delay
Xtrim_w0 delayed_w0 trimmed_w0 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w0 trimmed_w0 ck_w0 ckb_w0 vdd_rx 0 phase_buffer
Xdivider_w0 ck_w0 ckb_w0 rst i_w0 q_w0 ib_w0 qb_w0 vdd_rx 0 divider
Xsample_w0 i_w0 q_w0 ib_w0 qb_w0 sck3_w0 sck2_w0 sck1_w0 sck0_w0 vdd_rx 0 sampling_clock_buffer
Cw_full_w0 full_w0 0 {1e-15*wscale}
Cw_delayed_w0 delayed_w0 0 {1e-15*wscale}
Cw_trimmed_w0 trimmed_w0 0 {1e-15*wscale}
Cw_ck_w0 ck_w0 0 {1e-15*wscale}
Cw_ckb_w0 ckb_w0 0 {1e-15*wscale}
Cw_i_w0 i_w0 0 {1e-15*wscale}
Cw_q_w0 q_w0 0 {1e-15*wscale}
Cw_ib_w0 ib_w0 0 {1e-15*wscale}
Cw_qb_w0 qb_w0 0 {1e-15*wscale}
Csck0_w0 sck0_w0 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w0 sck1_w0 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w0 sck2_w0 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w0 sck3_w0 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 1, strobe code on w1_6..w1_0 from stimulus.inc
Xreceiver_w1 rxpad vrefm full_w1 vdd_rx 0 clock_receiver
Xretime_w1 full_w1 rst w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0 line6_w1 line5_w1 line4_w1 line3_w1 line2_w1 line1_w1 line0_w1 vdd_rx 0 strobe_retime
Xstrobe_w1 full_w1 delayed_w1 line6_w1 line5_w1 line4_w1 line3_w1 line2_w1 line1_w1 line0_w1 vdd_rx 0 strobe_delay
Xtrim_w1 delayed_w1 trimmed_w1 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w1 trimmed_w1 ck_w1 ckb_w1 vdd_rx 0 phase_buffer
Xdivider_w1 ck_w1 ckb_w1 rst i_w1 q_w1 ib_w1 qb_w1 vdd_rx 0 divider
Xsample_w1 i_w1 q_w1 ib_w1 qb_w1 sck3_w1 sck2_w1 sck1_w1 sck0_w1 vdd_rx 0 sampling_clock_buffer
Cw_full_w1 full_w1 0 {1e-15*wscale}
Cw_delayed_w1 delayed_w1 0 {1e-15*wscale}
Cw_trimmed_w1 trimmed_w1 0 {1e-15*wscale}
Cw_ck_w1 ck_w1 0 {1e-15*wscale}
Cw_ckb_w1 ckb_w1 0 {1e-15*wscale}
Cw_i_w1 i_w1 0 {1e-15*wscale}
Cw_q_w1 q_w1 0 {1e-15*wscale}
Cw_ib_w1 ib_w1 0 {1e-15*wscale}
Cw_qb_w1 qb_w1 0 {1e-15*wscale}
Csck0_w1 sck0_w1 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w1 sck1_w1 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w1 sck2_w1 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w1 sck3_w1 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 2, strobe code on w2_6..w2_0 from stimulus.inc
Xreceiver_w2 rxpad vrefm full_w2 vdd_rx 0 clock_receiver
Xretime_w2 full_w2 rst w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 line6_w2 line5_w2 line4_w2 line3_w2 line2_w2 line1_w2 line0_w2 vdd_rx 0 strobe_retime
Xstrobe_w2 full_w2 delayed_w2 line6_w2 line5_w2 line4_w2 line3_w2 line2_w2 line1_w2 line0_w2 vdd_rx 0 strobe_delay
Xtrim_w2 delayed_w2 trimmed_w2 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w2 trimmed_w2 ck_w2 ckb_w2 vdd_rx 0 phase_buffer
Xdivider_w2 ck_w2 ckb_w2 rst i_w2 q_w2 ib_w2 qb_w2 vdd_rx 0 divider
Xsample_w2 i_w2 q_w2 ib_w2 qb_w2 sck3_w2 sck2_w2 sck1_w2 sck0_w2 vdd_rx 0 sampling_clock_buffer
Cw_full_w2 full_w2 0 {1e-15*wscale}
Cw_delayed_w2 delayed_w2 0 {1e-15*wscale}
Cw_trimmed_w2 trimmed_w2 0 {1e-15*wscale}
Cw_ck_w2 ck_w2 0 {1e-15*wscale}
Cw_ckb_w2 ckb_w2 0 {1e-15*wscale}
Cw_i_w2 i_w2 0 {1e-15*wscale}
Cw_q_w2 q_w2 0 {1e-15*wscale}
Cw_ib_w2 ib_w2 0 {1e-15*wscale}
Cw_qb_w2 qb_w2 0 {1e-15*wscale}
Csck0_w2 sck0_w2 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w2 sck1_w2 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w2 sck2_w2 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w2 sck3_w2 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 3, strobe code on w3_6..w3_0 from stimulus.inc
Xreceiver_w3 rxpad vrefm full_w3 vdd_rx 0 clock_receiver
Xretime_w3 full_w3 rst w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0 line6_w3 line5_w3 line4_w3 line3_w3 line2_w3 line1_w3 line0_w3 vdd_rx 0 strobe_retime
Xstrobe_w3 full_w3 delayed_w3 line6_w3 line5_w3 line4_w3 line3_w3 line2_w3 line1_w3 line0_w3 vdd_rx 0 strobe_delay
Xtrim_w3 delayed_w3 trimmed_w3 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w3 trimmed_w3 ck_w3 ckb_w3 vdd_rx 0 phase_buffer
Xdivider_w3 ck_w3 ckb_w3 rst i_w3 q_w3 ib_w3 qb_w3 vdd_rx 0 divider
Xsample_w3 i_w3 q_w3 ib_w3 qb_w3 sck3_w3 sck2_w3 sck1_w3 sck0_w3 vdd_rx 0 sampling_clock_buffer
Cw_full_w3 full_w3 0 {1e-15*wscale}
Cw_delayed_w3 delayed_w3 0 {1e-15*wscale}
Cw_trimmed_w3 trimmed_w3 0 {1e-15*wscale}
Cw_ck_w3 ck_w3 0 {1e-15*wscale}
Cw_ckb_w3 ckb_w3 0 {1e-15*wscale}
Cw_i_w3 i_w3 0 {1e-15*wscale}
Cw_q_w3 q_w3 0 {1e-15*wscale}
Cw_ib_w3 ib_w3 0 {1e-15*wscale}
Cw_qb_w3 qb_w3 0 {1e-15*wscale}
Csck0_w3 sck0_w3 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w3 sck1_w3 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w3 sck2_w3 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w3 sck3_w3 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 4, strobe code on w4_6..w4_0 from stimulus.inc
Xreceiver_w4 rxpad vrefm full_w4 vdd_rx 0 clock_receiver
Xretime_w4 full_w4 rst w4_6 w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 line6_w4 line5_w4 line4_w4 line3_w4 line2_w4 line1_w4 line0_w4 vdd_rx 0 strobe_retime
Xstrobe_w4 full_w4 delayed_w4 line6_w4 line5_w4 line4_w4 line3_w4 line2_w4 line1_w4 line0_w4 vdd_rx 0 strobe_delay
Xtrim_w4 delayed_w4 trimmed_w4 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w4 trimmed_w4 ck_w4 ckb_w4 vdd_rx 0 phase_buffer
Xdivider_w4 ck_w4 ckb_w4 rst i_w4 q_w4 ib_w4 qb_w4 vdd_rx 0 divider
Xsample_w4 i_w4 q_w4 ib_w4 qb_w4 sck3_w4 sck2_w4 sck1_w4 sck0_w4 vdd_rx 0 sampling_clock_buffer
Cw_full_w4 full_w4 0 {1e-15*wscale}
Cw_delayed_w4 delayed_w4 0 {1e-15*wscale}
Cw_trimmed_w4 trimmed_w4 0 {1e-15*wscale}
Cw_ck_w4 ck_w4 0 {1e-15*wscale}
Cw_ckb_w4 ckb_w4 0 {1e-15*wscale}
Cw_i_w4 i_w4 0 {1e-15*wscale}
Cw_q_w4 q_w4 0 {1e-15*wscale}
Cw_ib_w4 ib_w4 0 {1e-15*wscale}
Cw_qb_w4 qb_w4 0 {1e-15*wscale}
Csck0_w4 sck0_w4 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w4 sck1_w4 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w4 sck2_w4 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w4 sck3_w4 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 5, strobe code on w5_6..w5_0 from stimulus.inc
Xreceiver_w5 rxpad vrefm full_w5 vdd_rx 0 clock_receiver
Xretime_w5 full_w5 rst w5_6 w5_5 w5_4 w5_3 w5_2 w5_1 w5_0 line6_w5 line5_w5 line4_w5 line3_w5 line2_w5 line1_w5 line0_w5 vdd_rx 0 strobe_retime
Xstrobe_w5 full_w5 delayed_w5 line6_w5 line5_w5 line4_w5 line3_w5 line2_w5 line1_w5 line0_w5 vdd_rx 0 strobe_delay
Xtrim_w5 delayed_w5 trimmed_w5 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w5 trimmed_w5 ck_w5 ckb_w5 vdd_rx 0 phase_buffer
Xdivider_w5 ck_w5 ckb_w5 rst i_w5 q_w5 ib_w5 qb_w5 vdd_rx 0 divider
Xsample_w5 i_w5 q_w5 ib_w5 qb_w5 sck3_w5 sck2_w5 sck1_w5 sck0_w5 vdd_rx 0 sampling_clock_buffer
Cw_full_w5 full_w5 0 {1e-15*wscale}
Cw_delayed_w5 delayed_w5 0 {1e-15*wscale}
Cw_trimmed_w5 trimmed_w5 0 {1e-15*wscale}
Cw_ck_w5 ck_w5 0 {1e-15*wscale}
Cw_ckb_w5 ckb_w5 0 {1e-15*wscale}
Cw_i_w5 i_w5 0 {1e-15*wscale}
Cw_q_w5 q_w5 0 {1e-15*wscale}
Cw_ib_w5 ib_w5 0 {1e-15*wscale}
Cw_qb_w5 qb_w5 0 {1e-15*wscale}
Csck0_w5 sck0_w5 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w5 sck1_w5 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w5 sck2_w5 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w5 sck3_w5 0 {24*0.63e-15 + 1e-15*wscale}

* receive clock path 6, strobe code on w6_6..w6_0 from stimulus.inc
Xreceiver_w6 rxpad vrefm full_w6 vdd_rx 0 clock_receiver
Xretime_w6 full_w6 rst w6_6 w6_5 w6_4 w6_3 w6_2 w6_1 w6_0 line6_w6 line5_w6 line4_w6 line3_w6 line2_w6 line1_w6 line0_w6 vdd_rx 0 strobe_retime
Xstrobe_w6 full_w6 delayed_w6 line6_w6 line5_w6 line4_w6 line3_w6 line2_w6 line1_w6 line0_w6 vdd_rx 0 strobe_delay
Xtrim_w6 delayed_w6 trimmed_w6 dt5 dt4 dt3 dt2 dt1 dt0 vdd_rx 0 duty_trim
Xsplit_w6 trimmed_w6 ck_w6 ckb_w6 vdd_rx 0 phase_buffer
Xdivider_w6 ck_w6 ckb_w6 rst i_w6 q_w6 ib_w6 qb_w6 vdd_rx 0 divider
Xsample_w6 i_w6 q_w6 ib_w6 qb_w6 sck3_w6 sck2_w6 sck1_w6 sck0_w6 vdd_rx 0 sampling_clock_buffer
Cw_full_w6 full_w6 0 {1e-15*wscale}
Cw_delayed_w6 delayed_w6 0 {1e-15*wscale}
Cw_trimmed_w6 trimmed_w6 0 {1e-15*wscale}
Cw_ck_w6 ck_w6 0 {1e-15*wscale}
Cw_ckb_w6 ckb_w6 0 {1e-15*wscale}
Cw_i_w6 i_w6 0 {1e-15*wscale}
Cw_q_w6 q_w6 0 {1e-15*wscale}
Cw_ib_w6 ib_w6 0 {1e-15*wscale}
Cw_qb_w6 qb_w6 0 {1e-15*wscale}
Csck0_w6 sck0_w6 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_w6 sck1_w6 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_w6 sck2_w6 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_w6 sck3_w6 0 {24*0.63e-15 + 1e-15*wscale}

* KLU: the same Newton iterations as the default solver, about a fifth less time (lane deck)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save rxpad full_w0 xstrobe_w0.s1 xstrobe_w0.s3 xstrobe_w0.s5 xstrobe_w0.s7 xstrobe_w0.s9 xstrobe_w0.s11 xstrobe_w0.s13 xstrobe_w0.s15 xstrobe_w0.s17 xstrobe_w0.s19 xstrobe_w0.s21 xstrobe_w0.s23 xstrobe_w0.s25 delayed_w0 ck_w0 ckb_w0 i_w0 q_w0 ib_w0 qb_w0 sck0_w0 sck1_w0 sck2_w0 sck3_w0 full_w1 xstrobe_w1.s1 xstrobe_w1.s3 xstrobe_w1.s5 xstrobe_w1.s7 xstrobe_w1.s9 xstrobe_w1.s11 xstrobe_w1.s13 xstrobe_w1.s15 xstrobe_w1.s17 xstrobe_w1.s19 xstrobe_w1.s21 xstrobe_w1.s23 xstrobe_w1.s25 delayed_w1 ck_w1 ckb_w1 i_w1 q_w1 ib_w1 qb_w1 sck0_w1 sck1_w1 sck2_w1 sck3_w1 full_w2 xstrobe_w2.s1 xstrobe_w2.s3 xstrobe_w2.s5 xstrobe_w2.s7 xstrobe_w2.s9 xstrobe_w2.s11 xstrobe_w2.s13 xstrobe_w2.s15 xstrobe_w2.s17 xstrobe_w2.s19 xstrobe_w2.s21 xstrobe_w2.s23 xstrobe_w2.s25 delayed_w2 ck_w2 ckb_w2 i_w2 q_w2 ib_w2 qb_w2 sck0_w2 sck1_w2 sck2_w2 sck3_w2 full_w3 xstrobe_w3.s1 xstrobe_w3.s3 xstrobe_w3.s5 xstrobe_w3.s7 xstrobe_w3.s9 xstrobe_w3.s11 xstrobe_w3.s13 xstrobe_w3.s15 xstrobe_w3.s17 xstrobe_w3.s19 xstrobe_w3.s21 xstrobe_w3.s23 xstrobe_w3.s25 delayed_w3 ck_w3 ckb_w3 i_w3 q_w3 ib_w3 qb_w3 sck0_w3 sck1_w3 sck2_w3 sck3_w3 full_w4 xstrobe_w4.s1 xstrobe_w4.s3 xstrobe_w4.s5 xstrobe_w4.s7 xstrobe_w4.s9 xstrobe_w4.s11 xstrobe_w4.s13 xstrobe_w4.s15 xstrobe_w4.s17 xstrobe_w4.s19 xstrobe_w4.s21 xstrobe_w4.s23 xstrobe_w4.s25 delayed_w4 ck_w4 ckb_w4 i_w4 q_w4 ib_w4 qb_w4 sck0_w4 sck1_w4 sck2_w4 sck3_w4 full_w5 xstrobe_w5.s1 xstrobe_w5.s3 xstrobe_w5.s5 xstrobe_w5.s7 xstrobe_w5.s9 xstrobe_w5.s11 xstrobe_w5.s13 xstrobe_w5.s15 xstrobe_w5.s17 xstrobe_w5.s19 xstrobe_w5.s21 xstrobe_w5.s23 xstrobe_w5.s25 delayed_w5 ck_w5 ckb_w5 i_w5 q_w5 ib_w5 qb_w5 sck0_w5 sck1_w5 sck2_w5 sck3_w5 full_w6 xstrobe_w6.s1 xstrobe_w6.s3 xstrobe_w6.s5 xstrobe_w6.s7 xstrobe_w6.s9 xstrobe_w6.s11 xstrobe_w6.s13 xstrobe_w6.s15 xstrobe_w6.s17 xstrobe_w6.s19 xstrobe_w6.s21 xstrobe_w6.s23 xstrobe_w6.s25 delayed_w6 ck_w6 ckb_w6 i_w6 q_w6 ib_w6 qb_w6 sck0_w6 sck1_w6 sck2_w6 sck3_w6
tran 1p 1.8n 0 2p uic
rusage all
wrdata rx_clock.txt rxpad full_w0 xstrobe_w0.s1 xstrobe_w0.s3 xstrobe_w0.s5 xstrobe_w0.s7 xstrobe_w0.s9 xstrobe_w0.s11 xstrobe_w0.s13 xstrobe_w0.s15 xstrobe_w0.s17 xstrobe_w0.s19 xstrobe_w0.s21 xstrobe_w0.s23 xstrobe_w0.s25 delayed_w0 ck_w0 ckb_w0 i_w0 q_w0 ib_w0 qb_w0 sck0_w0 sck1_w0 sck2_w0 sck3_w0 full_w1 xstrobe_w1.s1 xstrobe_w1.s3 xstrobe_w1.s5 xstrobe_w1.s7 xstrobe_w1.s9 xstrobe_w1.s11 xstrobe_w1.s13 xstrobe_w1.s15 xstrobe_w1.s17 xstrobe_w1.s19 xstrobe_w1.s21 xstrobe_w1.s23 xstrobe_w1.s25 delayed_w1 ck_w1 ckb_w1 i_w1 q_w1 ib_w1 qb_w1 sck0_w1 sck1_w1 sck2_w1 sck3_w1 full_w2 xstrobe_w2.s1 xstrobe_w2.s3 xstrobe_w2.s5 xstrobe_w2.s7 xstrobe_w2.s9 xstrobe_w2.s11 xstrobe_w2.s13 xstrobe_w2.s15 xstrobe_w2.s17 xstrobe_w2.s19 xstrobe_w2.s21 xstrobe_w2.s23 xstrobe_w2.s25 delayed_w2 ck_w2 ckb_w2 i_w2 q_w2 ib_w2 qb_w2 sck0_w2 sck1_w2 sck2_w2 sck3_w2 full_w3 xstrobe_w3.s1 xstrobe_w3.s3 xstrobe_w3.s5 xstrobe_w3.s7 xstrobe_w3.s9 xstrobe_w3.s11 xstrobe_w3.s13 xstrobe_w3.s15 xstrobe_w3.s17 xstrobe_w3.s19 xstrobe_w3.s21 xstrobe_w3.s23 xstrobe_w3.s25 delayed_w3 ck_w3 ckb_w3 i_w3 q_w3 ib_w3 qb_w3 sck0_w3 sck1_w3 sck2_w3 sck3_w3 full_w4 xstrobe_w4.s1 xstrobe_w4.s3 xstrobe_w4.s5 xstrobe_w4.s7 xstrobe_w4.s9 xstrobe_w4.s11 xstrobe_w4.s13 xstrobe_w4.s15 xstrobe_w4.s17 xstrobe_w4.s19 xstrobe_w4.s21 xstrobe_w4.s23 xstrobe_w4.s25 delayed_w4 ck_w4 ckb_w4 i_w4 q_w4 ib_w4 qb_w4 sck0_w4 sck1_w4 sck2_w4 sck3_w4 full_w5 xstrobe_w5.s1 xstrobe_w5.s3 xstrobe_w5.s5 xstrobe_w5.s7 xstrobe_w5.s9 xstrobe_w5.s11 xstrobe_w5.s13 xstrobe_w5.s15 xstrobe_w5.s17 xstrobe_w5.s19 xstrobe_w5.s21 xstrobe_w5.s23 xstrobe_w5.s25 delayed_w5 ck_w5 ckb_w5 i_w5 q_w5 ib_w5 qb_w5 sck0_w5 sck1_w5 sck2_w5 sck3_w5 full_w6 xstrobe_w6.s1 xstrobe_w6.s3 xstrobe_w6.s5 xstrobe_w6.s7 xstrobe_w6.s9 xstrobe_w6.s11 xstrobe_w6.s13 xstrobe_w6.s15 xstrobe_w6.s17 xstrobe_w6.s19 xstrobe_w6.s21 xstrobe_w6.s23 xstrobe_w6.s25 delayed_w6 ck_w6 ckb_w6 i_w6 q_w6 ib_w6 qb_w6 sck0_w6 sck1_w6 sck2_w6 sck3_w6
quit
.endc
.end
