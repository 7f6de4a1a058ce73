* model block run: receive clock path from the CK pad to the slicer clocks at five strobe codes with the
* duty trim at code 32, and at strobe code 64 with the trim at codes 0 and 63
.include blocks.inc
.include stimulus.inc

* supplies
Vdd vdd 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* forwarded clock: one 40 ohm bench source a path, 0 to VDD open circuit, 12 ps edges
Vclock clock 0 PULSE(0 {vdd} 100p 15p 15p 35p 100p)

* middle threshold tap for the clock receivers, 2 kohm ladder source with its decoupling
Vref vref_src 0 {0.75*vdd}
Rref vref_src vref 2k
Cref vref 0 50f

* divider reset, released after the supplies
Vreset reset_src 0 PWL(0 {vdd} 300p {vdd} 315p 0)
Rreset reset_src reset 100
Cw_reset reset 0 {2e-15*wscale}

* strobe code 0
Rsource_c0 clock near_c0 40
Cpad_near_c0 near_c0 0 150f
Xline_c0 near_c0 pad_c0 channel1
Cpad_c0 pad_c0 0 150f
Xterm_c0 pad_c0 hi vdd 0 termination
Xreceiver_c0 pad_c0 vref full_c0 vdd 0 clock_receiver
Xretime_c0 full_c0 reset 0 0 0 0 0 0 0 line6_c0 line5_c0 line4_c0 line3_c0 line2_c0 line1_c0 line0_c0 vdd 0 strobe_retime
Xstrobe_c0 full_c0 delayed_c0 line6_c0 line5_c0 line4_c0 line3_c0 line2_c0 line1_c0 line0_c0 vdd 0 strobe_delay
Xtrim_c0 delayed_c0 trimmed_c0 vdd 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c0 trimmed_c0 ck_c0 ckb_c0 vdd 0 phase_buffer
Xdivider_c0 ck_c0 ckb_c0 reset i_c0 q_c0 ib_c0 qb_c0 vdd 0 divider
Xsample_c0 i_c0 q_c0 ib_c0 qb_c0 sck3_c0 sck2_c0 sck1_c0 sck0_c0 vdd 0 sampling_clock_buffer
Cw_full_c0 full_c0 0 {1e-15*wscale}
Cw_delayed_c0 delayed_c0 0 {1e-15*wscale}
Cw_trimmed_c0 trimmed_c0 0 {1e-15*wscale}
Cw_ck_c0 ck_c0 0 {1e-15*wscale}
Cw_ckb_c0 ckb_c0 0 {1e-15*wscale}
Cw_i_c0 i_c0 0 {1e-15*wscale}
Cw_q_c0 q_c0 0 {1e-15*wscale}
Cw_ib_c0 ib_c0 0 {1e-15*wscale}
Cw_qb_c0 qb_c0 0 {1e-15*wscale}
Csck0_c0 sck0_c0 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c0 sck1_c0 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c0 sck2_c0 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c0 sck3_c0 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 32
Rsource_c32 clock near_c32 40
Cpad_near_c32 near_c32 0 150f
Xline_c32 near_c32 pad_c32 channel1
Cpad_c32 pad_c32 0 150f
Xterm_c32 pad_c32 hi vdd 0 termination
Xreceiver_c32 pad_c32 vref full_c32 vdd 0 clock_receiver
Xretime_c32 full_c32 reset 0 hi 0 0 0 0 0 line6_c32 line5_c32 line4_c32 line3_c32 line2_c32 line1_c32 line0_c32 vdd 0 strobe_retime
Xstrobe_c32 full_c32 delayed_c32 line6_c32 line5_c32 line4_c32 line3_c32 line2_c32 line1_c32 line0_c32 vdd 0 strobe_delay
Xtrim_c32 delayed_c32 trimmed_c32 vdd 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c32 trimmed_c32 ck_c32 ckb_c32 vdd 0 phase_buffer
Xdivider_c32 ck_c32 ckb_c32 reset i_c32 q_c32 ib_c32 qb_c32 vdd 0 divider
Xsample_c32 i_c32 q_c32 ib_c32 qb_c32 sck3_c32 sck2_c32 sck1_c32 sck0_c32 vdd 0 sampling_clock_buffer
Cw_full_c32 full_c32 0 {1e-15*wscale}
Cw_delayed_c32 delayed_c32 0 {1e-15*wscale}
Cw_trimmed_c32 trimmed_c32 0 {1e-15*wscale}
Cw_ck_c32 ck_c32 0 {1e-15*wscale}
Cw_ckb_c32 ckb_c32 0 {1e-15*wscale}
Cw_i_c32 i_c32 0 {1e-15*wscale}
Cw_q_c32 q_c32 0 {1e-15*wscale}
Cw_ib_c32 ib_c32 0 {1e-15*wscale}
Cw_qb_c32 qb_c32 0 {1e-15*wscale}
Csck0_c32 sck0_c32 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c32 sck1_c32 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c32 sck2_c32 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c32 sck3_c32 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 64
Rsource_c64 clock near_c64 40
Cpad_near_c64 near_c64 0 150f
Xline_c64 near_c64 pad_c64 channel1
Cpad_c64 pad_c64 0 150f
Xterm_c64 pad_c64 hi vdd 0 termination
Xreceiver_c64 pad_c64 vref full_c64 vdd 0 clock_receiver
Xretime_c64 full_c64 reset hi 0 0 0 0 0 0 line6_c64 line5_c64 line4_c64 line3_c64 line2_c64 line1_c64 line0_c64 vdd 0 strobe_retime
Xstrobe_c64 full_c64 delayed_c64 line6_c64 line5_c64 line4_c64 line3_c64 line2_c64 line1_c64 line0_c64 vdd 0 strobe_delay
Xtrim_c64 delayed_c64 trimmed_c64 vdd 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c64 trimmed_c64 ck_c64 ckb_c64 vdd 0 phase_buffer
Xdivider_c64 ck_c64 ckb_c64 reset i_c64 q_c64 ib_c64 qb_c64 vdd 0 divider
Xsample_c64 i_c64 q_c64 ib_c64 qb_c64 sck3_c64 sck2_c64 sck1_c64 sck0_c64 vdd 0 sampling_clock_buffer
Cw_full_c64 full_c64 0 {1e-15*wscale}
Cw_delayed_c64 delayed_c64 0 {1e-15*wscale}
Cw_trimmed_c64 trimmed_c64 0 {1e-15*wscale}
Cw_ck_c64 ck_c64 0 {1e-15*wscale}
Cw_ckb_c64 ckb_c64 0 {1e-15*wscale}
Cw_i_c64 i_c64 0 {1e-15*wscale}
Cw_q_c64 q_c64 0 {1e-15*wscale}
Cw_ib_c64 ib_c64 0 {1e-15*wscale}
Cw_qb_c64 qb_c64 0 {1e-15*wscale}
Csck0_c64 sck0_c64 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c64 sck1_c64 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c64 sck2_c64 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c64 sck3_c64 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 64, duty trim code 0
Rsource_c64t0 clock near_c64t0 40
Cpad_near_c64t0 near_c64t0 0 150f
Xline_c64t0 near_c64t0 pad_c64t0 channel1
Cpad_c64t0 pad_c64t0 0 150f
Xterm_c64t0 pad_c64t0 hi vdd 0 termination
Xreceiver_c64t0 pad_c64t0 vref full_c64t0 vdd 0 clock_receiver
Xretime_c64t0 full_c64t0 reset hi 0 0 0 0 0 0 line6_c64t0 line5_c64t0 line4_c64t0 line3_c64t0 line2_c64t0 line1_c64t0 line0_c64t0 vdd 0 strobe_retime
Xstrobe_c64t0 full_c64t0 delayed_c64t0 line6_c64t0 line5_c64t0 line4_c64t0 line3_c64t0 line2_c64t0 line1_c64t0 line0_c64t0 vdd 0 strobe_delay
Xtrim_c64t0 delayed_c64t0 trimmed_c64t0 0 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c64t0 trimmed_c64t0 ck_c64t0 ckb_c64t0 vdd 0 phase_buffer
Xdivider_c64t0 ck_c64t0 ckb_c64t0 reset i_c64t0 q_c64t0 ib_c64t0 qb_c64t0 vdd 0 divider
Xsample_c64t0 i_c64t0 q_c64t0 ib_c64t0 qb_c64t0 sck3_c64t0 sck2_c64t0 sck1_c64t0 sck0_c64t0 vdd 0 sampling_clock_buffer
Cw_full_c64t0 full_c64t0 0 {1e-15*wscale}
Cw_delayed_c64t0 delayed_c64t0 0 {1e-15*wscale}
Cw_trimmed_c64t0 trimmed_c64t0 0 {1e-15*wscale}
Cw_ck_c64t0 ck_c64t0 0 {1e-15*wscale}
Cw_ckb_c64t0 ckb_c64t0 0 {1e-15*wscale}
Cw_i_c64t0 i_c64t0 0 {1e-15*wscale}
Cw_q_c64t0 q_c64t0 0 {1e-15*wscale}
Cw_ib_c64t0 ib_c64t0 0 {1e-15*wscale}
Cw_qb_c64t0 qb_c64t0 0 {1e-15*wscale}
Csck0_c64t0 sck0_c64t0 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c64t0 sck1_c64t0 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c64t0 sck2_c64t0 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c64t0 sck3_c64t0 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 64, duty trim code 63
Rsource_c64t63 clock near_c64t63 40
Cpad_near_c64t63 near_c64t63 0 150f
Xline_c64t63 near_c64t63 pad_c64t63 channel1
Cpad_c64t63 pad_c64t63 0 150f
Xterm_c64t63 pad_c64t63 hi vdd 0 termination
Xreceiver_c64t63 pad_c64t63 vref full_c64t63 vdd 0 clock_receiver
Xretime_c64t63 full_c64t63 reset hi 0 0 0 0 0 0 line6_c64t63 line5_c64t63 line4_c64t63 line3_c64t63 line2_c64t63 line1_c64t63 line0_c64t63 vdd 0 strobe_retime
Xstrobe_c64t63 full_c64t63 delayed_c64t63 line6_c64t63 line5_c64t63 line4_c64t63 line3_c64t63 line2_c64t63 line1_c64t63 line0_c64t63 vdd 0 strobe_delay
Xtrim_c64t63 delayed_c64t63 trimmed_c64t63 vdd vdd vdd vdd vdd vdd vdd 0 duty_trim
Xsplit_c64t63 trimmed_c64t63 ck_c64t63 ckb_c64t63 vdd 0 phase_buffer
Xdivider_c64t63 ck_c64t63 ckb_c64t63 reset i_c64t63 q_c64t63 ib_c64t63 qb_c64t63 vdd 0 divider
Xsample_c64t63 i_c64t63 q_c64t63 ib_c64t63 qb_c64t63 sck3_c64t63 sck2_c64t63 sck1_c64t63 sck0_c64t63 vdd 0 sampling_clock_buffer
Cw_full_c64t63 full_c64t63 0 {1e-15*wscale}
Cw_delayed_c64t63 delayed_c64t63 0 {1e-15*wscale}
Cw_trimmed_c64t63 trimmed_c64t63 0 {1e-15*wscale}
Cw_ck_c64t63 ck_c64t63 0 {1e-15*wscale}
Cw_ckb_c64t63 ckb_c64t63 0 {1e-15*wscale}
Cw_i_c64t63 i_c64t63 0 {1e-15*wscale}
Cw_q_c64t63 q_c64t63 0 {1e-15*wscale}
Cw_ib_c64t63 ib_c64t63 0 {1e-15*wscale}
Cw_qb_c64t63 qb_c64t63 0 {1e-15*wscale}
Csck0_c64t63 sck0_c64t63 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c64t63 sck1_c64t63 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c64t63 sck2_c64t63 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c64t63 sck3_c64t63 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 96
Rsource_c96 clock near_c96 40
Cpad_near_c96 near_c96 0 150f
Xline_c96 near_c96 pad_c96 channel1
Cpad_c96 pad_c96 0 150f
Xterm_c96 pad_c96 hi vdd 0 termination
Xreceiver_c96 pad_c96 vref full_c96 vdd 0 clock_receiver
Xretime_c96 full_c96 reset hi hi 0 0 0 0 0 line6_c96 line5_c96 line4_c96 line3_c96 line2_c96 line1_c96 line0_c96 vdd 0 strobe_retime
Xstrobe_c96 full_c96 delayed_c96 line6_c96 line5_c96 line4_c96 line3_c96 line2_c96 line1_c96 line0_c96 vdd 0 strobe_delay
Xtrim_c96 delayed_c96 trimmed_c96 vdd 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c96 trimmed_c96 ck_c96 ckb_c96 vdd 0 phase_buffer
Xdivider_c96 ck_c96 ckb_c96 reset i_c96 q_c96 ib_c96 qb_c96 vdd 0 divider
Xsample_c96 i_c96 q_c96 ib_c96 qb_c96 sck3_c96 sck2_c96 sck1_c96 sck0_c96 vdd 0 sampling_clock_buffer
Cw_full_c96 full_c96 0 {1e-15*wscale}
Cw_delayed_c96 delayed_c96 0 {1e-15*wscale}
Cw_trimmed_c96 trimmed_c96 0 {1e-15*wscale}
Cw_ck_c96 ck_c96 0 {1e-15*wscale}
Cw_ckb_c96 ckb_c96 0 {1e-15*wscale}
Cw_i_c96 i_c96 0 {1e-15*wscale}
Cw_q_c96 q_c96 0 {1e-15*wscale}
Cw_ib_c96 ib_c96 0 {1e-15*wscale}
Cw_qb_c96 qb_c96 0 {1e-15*wscale}
Csck0_c96 sck0_c96 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c96 sck1_c96 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c96 sck2_c96 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c96 sck3_c96 0 {24*0.63e-15 + 1e-15*wscale}

* strobe code 127
Rsource_c127 clock near_c127 40
Cpad_near_c127 near_c127 0 150f
Xline_c127 near_c127 pad_c127 channel1
Cpad_c127 pad_c127 0 150f
Xterm_c127 pad_c127 hi vdd 0 termination
Xreceiver_c127 pad_c127 vref full_c127 vdd 0 clock_receiver
Xretime_c127 full_c127 reset hi hi hi hi hi hi hi line6_c127 line5_c127 line4_c127 line3_c127 line2_c127 line1_c127 line0_c127 vdd 0 strobe_retime
Xstrobe_c127 full_c127 delayed_c127 line6_c127 line5_c127 line4_c127 line3_c127 line2_c127 line1_c127 line0_c127 vdd 0 strobe_delay
Xtrim_c127 delayed_c127 trimmed_c127 vdd 0 0 0 0 0 vdd 0 duty_trim
Xsplit_c127 trimmed_c127 ck_c127 ckb_c127 vdd 0 phase_buffer
Xdivider_c127 ck_c127 ckb_c127 reset i_c127 q_c127 ib_c127 qb_c127 vdd 0 divider
Xsample_c127 i_c127 q_c127 ib_c127 qb_c127 sck3_c127 sck2_c127 sck1_c127 sck0_c127 vdd 0 sampling_clock_buffer
Cw_full_c127 full_c127 0 {1e-15*wscale}
Cw_delayed_c127 delayed_c127 0 {1e-15*wscale}
Cw_trimmed_c127 trimmed_c127 0 {1e-15*wscale}
Cw_ck_c127 ck_c127 0 {1e-15*wscale}
Cw_ckb_c127 ckb_c127 0 {1e-15*wscale}
Cw_i_c127 i_c127 0 {1e-15*wscale}
Cw_q_c127 q_c127 0 {1e-15*wscale}
Cw_ib_c127 ib_c127 0 {1e-15*wscale}
Cw_qb_c127 qb_c127 0 {1e-15*wscale}
Csck0_c127 sck0_c127 0 {24*0.63e-15 + 1e-15*wscale}
Csck1_c127 sck1_c127 0 {24*0.63e-15 + 1e-15*wscale}
Csck2_c127 sck2_c127 0 {24*0.63e-15 + 1e-15*wscale}
Csck3_c127 sck3_c127 0 {24*0.63e-15 + 1e-15*wscale}

* KLU: the same Newton iterations as the default solver, about a fifth less time (lane deck)
.options klu

* The lane deck's maximum step. At 1 ps the pad-to-slicer-clock delays come out 0.7 to 1.4 ps
* shorter at tt than at 2 ps, and the model has to see the path as the lane deck integrates it.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save pad_c0 full_c0 xstrobe_c0.s1 xstrobe_c0.s3 xstrobe_c0.s5 xstrobe_c0.s7 xstrobe_c0.s9 xstrobe_c0.s11 xstrobe_c0.s13 xstrobe_c0.s15 xstrobe_c0.s17 xstrobe_c0.s19 xstrobe_c0.s21 xstrobe_c0.s23 xstrobe_c0.s25 delayed_c0 ck_c0 ckb_c0 i_c0 q_c0 ib_c0 qb_c0 sck0_c0 sck1_c0 sck2_c0 sck3_c0 pad_c32 full_c32 xstrobe_c32.s1 xstrobe_c32.s3 xstrobe_c32.s5 xstrobe_c32.s7 xstrobe_c32.s9 xstrobe_c32.s11 xstrobe_c32.s13 xstrobe_c32.s15 xstrobe_c32.s17 xstrobe_c32.s19 xstrobe_c32.s21 xstrobe_c32.s23 xstrobe_c32.s25 delayed_c32 ck_c32 ckb_c32 i_c32 q_c32 ib_c32 qb_c32 sck0_c32 sck1_c32 sck2_c32 sck3_c32 pad_c64 full_c64 xstrobe_c64.s1 xstrobe_c64.s3 xstrobe_c64.s5 xstrobe_c64.s7 xstrobe_c64.s9 xstrobe_c64.s11 xstrobe_c64.s13 xstrobe_c64.s15 xstrobe_c64.s17 xstrobe_c64.s19 xstrobe_c64.s21 xstrobe_c64.s23 xstrobe_c64.s25 delayed_c64 ck_c64 ckb_c64 i_c64 q_c64 ib_c64 qb_c64 sck0_c64 sck1_c64 sck2_c64 sck3_c64 pad_c96 full_c96 xstrobe_c96.s1 xstrobe_c96.s3 xstrobe_c96.s5 xstrobe_c96.s7 xstrobe_c96.s9 xstrobe_c96.s11 xstrobe_c96.s13 xstrobe_c96.s15 xstrobe_c96.s17 xstrobe_c96.s19 xstrobe_c96.s21 xstrobe_c96.s23 xstrobe_c96.s25 delayed_c96 ck_c96 ckb_c96 i_c96 q_c96 ib_c96 qb_c96 sck0_c96 sck1_c96 sck2_c96 sck3_c96 pad_c127 full_c127 xstrobe_c127.s1 xstrobe_c127.s3 xstrobe_c127.s5 xstrobe_c127.s7 xstrobe_c127.s9 xstrobe_c127.s11 xstrobe_c127.s13 xstrobe_c127.s15 xstrobe_c127.s17 xstrobe_c127.s19 xstrobe_c127.s21 xstrobe_c127.s23 xstrobe_c127.s25 delayed_c127 ck_c127 ckb_c127 i_c127 q_c127 ib_c127 qb_c127 sck0_c127 sck1_c127 sck2_c127 sck3_c127 pad_c64t0 full_c64t0 xstrobe_c64t0.s1 xstrobe_c64t0.s3 xstrobe_c64t0.s5 xstrobe_c64t0.s7 xstrobe_c64t0.s9 xstrobe_c64t0.s11 xstrobe_c64t0.s13 xstrobe_c64t0.s15 xstrobe_c64t0.s17 xstrobe_c64t0.s19 xstrobe_c64t0.s21 xstrobe_c64t0.s23 xstrobe_c64t0.s25 delayed_c64t0 ck_c64t0 ckb_c64t0 i_c64t0 q_c64t0 ib_c64t0 qb_c64t0 sck0_c64t0 sck1_c64t0 sck2_c64t0 sck3_c64t0 pad_c64t63 full_c64t63 xstrobe_c64t63.s1 xstrobe_c64t63.s3 xstrobe_c64t63.s5 xstrobe_c64t63.s7 xstrobe_c64t63.s9 xstrobe_c64t63.s11 xstrobe_c64t63.s13 xstrobe_c64t63.s15 xstrobe_c64t63.s17 xstrobe_c64t63.s19 xstrobe_c64t63.s21 xstrobe_c64t63.s23 xstrobe_c64t63.s25 delayed_c64t63 ck_c64t63 ckb_c64t63 i_c64t63 q_c64t63 ib_c64t63 qb_c64t63 sck0_c64t63 sck1_c64t63 sck2_c64t63 sck3_c64t63
tran 1p 2n 0 2p uic
rusage all
wrdata strobe.txt pad_c0 full_c0 xstrobe_c0.s1 xstrobe_c0.s3 xstrobe_c0.s5 xstrobe_c0.s7 xstrobe_c0.s9 xstrobe_c0.s11 xstrobe_c0.s13 xstrobe_c0.s15 xstrobe_c0.s17 xstrobe_c0.s19 xstrobe_c0.s21 xstrobe_c0.s23 xstrobe_c0.s25 delayed_c0 ck_c0 ckb_c0 i_c0 q_c0 ib_c0 qb_c0 sck0_c0 sck1_c0 sck2_c0 sck3_c0 pad_c32 full_c32 xstrobe_c32.s1 xstrobe_c32.s3 xstrobe_c32.s5 xstrobe_c32.s7 xstrobe_c32.s9 xstrobe_c32.s11 xstrobe_c32.s13 xstrobe_c32.s15 xstrobe_c32.s17 xstrobe_c32.s19 xstrobe_c32.s21 xstrobe_c32.s23 xstrobe_c32.s25 delayed_c32 ck_c32 ckb_c32 i_c32 q_c32 ib_c32 qb_c32 sck0_c32 sck1_c32 sck2_c32 sck3_c32 pad_c64 full_c64 xstrobe_c64.s1 xstrobe_c64.s3 xstrobe_c64.s5 xstrobe_c64.s7 xstrobe_c64.s9 xstrobe_c64.s11 xstrobe_c64.s13 xstrobe_c64.s15 xstrobe_c64.s17 xstrobe_c64.s19 xstrobe_c64.s21 xstrobe_c64.s23 xstrobe_c64.s25 delayed_c64 ck_c64 ckb_c64 i_c64 q_c64 ib_c64 qb_c64 sck0_c64 sck1_c64 sck2_c64 sck3_c64 pad_c96 full_c96 xstrobe_c96.s1 xstrobe_c96.s3 xstrobe_c96.s5 xstrobe_c96.s7 xstrobe_c96.s9 xstrobe_c96.s11 xstrobe_c96.s13 xstrobe_c96.s15 xstrobe_c96.s17 xstrobe_c96.s19 xstrobe_c96.s21 xstrobe_c96.s23 xstrobe_c96.s25 delayed_c96 ck_c96 ckb_c96 i_c96 q_c96 ib_c96 qb_c96 sck0_c96 sck1_c96 sck2_c96 sck3_c96 pad_c127 full_c127 xstrobe_c127.s1 xstrobe_c127.s3 xstrobe_c127.s5 xstrobe_c127.s7 xstrobe_c127.s9 xstrobe_c127.s11 xstrobe_c127.s13 xstrobe_c127.s15 xstrobe_c127.s17 xstrobe_c127.s19 xstrobe_c127.s21 xstrobe_c127.s23 xstrobe_c127.s25 delayed_c127 ck_c127 ckb_c127 i_c127 q_c127 ib_c127 qb_c127 sck0_c127 sck1_c127 sck2_c127 sck3_c127 pad_c64t0 full_c64t0 xstrobe_c64t0.s1 xstrobe_c64t0.s3 xstrobe_c64t0.s5 xstrobe_c64t0.s7 xstrobe_c64t0.s9 xstrobe_c64t0.s11 xstrobe_c64t0.s13 xstrobe_c64t0.s15 xstrobe_c64t0.s17 xstrobe_c64t0.s19 xstrobe_c64t0.s21 xstrobe_c64t0.s23 xstrobe_c64t0.s25 delayed_c64t0 ck_c64t0 ckb_c64t0 i_c64t0 q_c64t0 ib_c64t0 qb_c64t0 sck0_c64t0 sck1_c64t0 sck2_c64t0 sck3_c64t0 pad_c64t63 full_c64t63 xstrobe_c64t63.s1 xstrobe_c64t63.s3 xstrobe_c64t63.s5 xstrobe_c64t63.s7 xstrobe_c64t63.s9 xstrobe_c64t63.s11 xstrobe_c64t63.s13 xstrobe_c64t63.s15 xstrobe_c64t63.s17 xstrobe_c64t63.s19 xstrobe_c64t63.s21 xstrobe_c64t63.s23 xstrobe_c64t63.s25 delayed_c64t63 ck_c64t63 ckb_c64t63 i_c64t63 q_c64t63 ib_c64t63 qb_c64t63 sck0_c64t63 sck1_c64t63 sck2_c64t63 sck3_c64t63
quit
.endc
.end
