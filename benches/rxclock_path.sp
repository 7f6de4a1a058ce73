* receive clock path from the forwarded clock's transmit pad to the four slicer clocks
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../channel/channel.sp

* The threshold level, the clock's high time, strobe and duty trim code sources, the strobe
* line's initial filter levels, the reset and the .tran line come from benches/strobe.py, which
* writes this file into the run folder.
.include rxclock_stimulus.sp

* supplies
Vdd vdd 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})

* forwarded clock: the clock lane's 1010 between symbols 0 and 3, a 40 ohm Thevenin source from
* 0 to VDD with 12 ps edges, high for clock_high at mid-swing
Vclock clock_src 0 PULSE(0 {vdd} 60p 12p 12p {clock_high-12p} 100p)
Rclock clock_src txckpad 40
Cpad_tx txckpad 0 150f
Xclockline txckpad ckpad channel1

* receive pad and termination as in rx_slice
Cpad_rx ckpad 0 150f
Xterm ckpad hi vdd 0 termination

* middle threshold tap: the ladder's 2 kohm source and its decoupling
Vref vref_src 0 {vref_level}
Rref vref_src vref 2k
Cref vref 0 4p

* code pins, 200 ohm register outputs
Rcode6 cs6 code6 200
Rcode5 cs5 code5 200
Rcode4 cs4 code4 200
Rcode3 cs3 code3 200
Rcode2 cs2 code2 200
Rcode1 cs1 code1 200
Rcode0 cs0 code0 200
Cw_code6 code6 0 {2e-15*wscale}
Cw_code5 code5 0 {2e-15*wscale}
Cw_code4 code4 0 {2e-15*wscale}
Cw_code3 code3 0 {2e-15*wscale}
Cw_code2 code2 0 {2e-15*wscale}
Cw_code1 code1 0 {2e-15*wscale}
Cw_code0 code0 0 {2e-15*wscale}

* duty trim code pins, 200 ohm register outputs
Rdcode5 ds5 dcode5 200
Rdcode4 ds4 dcode4 200
Rdcode3 ds3 dcode3 200
Rdcode2 ds2 dcode2 200
Rdcode1 ds1 dcode1 200
Rdcode0 ds0 dcode0 200
Cw_dcode5 dcode5 0 {2e-15*wscale}
Cw_dcode4 dcode4 0 {2e-15*wscale}
Cw_dcode3 dcode3 0 {2e-15*wscale}
Cw_dcode2 dcode2 0 {2e-15*wscale}
Cw_dcode1 dcode1 0 {2e-15*wscale}
Cw_dcode0 dcode0 0 {2e-15*wscale}

* divider reset, 100 ohm source
Rreset reset_src reset 100
Cw_reset reset 0 {2e-15*wscale}

* receive clock path, as in rx_slice
Xckrx ckpad vref full vdd 0 clock_receiver
Xretime full reset code6 code5 code4 code3 code2 code1 code0
+ line6 line5 line4 line3 line2 line1 line0 vdd 0 strobe_retime
Xstrobe full delayed line6 line5 line4 line3 line2 line1 line0 vdd 0 strobe_delay
Xtrim delayed trimmed dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 duty_trim
Xsplit trimmed ck ckb vdd 0 phase_buffer
Xdivide ck ckb reset i q ib qb vdd 0 divider
Xsample i q ib qb sck3 sck2 sck1 sck0 vdd 0 sampling_clock_buffer

* wires between blocks
Cw_full full 0 {1e-15*wscale}
Cw_delayed delayed 0 {1e-15*wscale}
Cw_trimmed trimmed 0 {1e-15*wscale}
Cw_line6 line6 0 {1e-15*wscale}
Cw_line5 line5 0 {1e-15*wscale}
Cw_line4 line4 0 {1e-15*wscale}
Cw_line3 line3 0 {1e-15*wscale}
Cw_line2 line2 0 {1e-15*wscale}
Cw_line1 line1 0 {1e-15*wscale}
Cw_line0 line0 0 {1e-15*wscale}
Cw_ck ck 0 {1e-15*wscale}
Cw_ckb ckb 0 {1e-15*wscale}
Cw_i i 0 {1e-15*wscale}
Cw_q q 0 {1e-15*wscale}
Cw_ib ib 0 {1e-15*wscale}
Cw_qb qb 0 {1e-15*wscale}

* slicer clocks: this pin's 3 and the other pins' 21 slicers at 0.63 fF (slicer bench), and wire
Csck0 sck0 0 {24*0.63e-15 + 1e-15*wscale}
Csck1 sck1 0 {24*0.63e-15 + 1e-15*wscale}
Csck2 sck2 0 {24*0.63e-15 + 1e-15*wscale}
Csck3 sck3 0 {24*0.63e-15 + 1e-15*wscale}

* quadrature sensor on the slicer clocks: its two averages, input swap and comparator, idle
Xsense sck0 sck1 sck2 sck3 xa xb fa fb 0 sense_p sense_n vdd 0 quadrature_sensor
Xaverage_a xa fa vdd 0 lowpass
Xaverage_b xb fb vdd 0 lowpass
Xcompare sense_p sense_n 0 vdd 0 0 0 0 0 0 cmp_p cmp_n vdd 0 strongarm
Xcompare_latch cmp_p cmp_n cmp_q cmp_qb vdd 0 sr_latch
Cw_sense_p sense_p 0 {1e-15*wscale}
Cw_sense_n sense_n 0 {1e-15*wscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save ckpad vref full delayed trimmed ck ckb i q ib qb sck0 sck1 sck2 sck3 xa xb
run
rusage all
wrdata rxclock_path.txt ckpad vref full delayed trimmed ck ckb i q ib qb sck0 sck1 sck2 sck3 xa xb
quit
.endc
.end
