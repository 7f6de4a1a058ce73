* strobe line at one code or through a sequence of one-step writes, loaded by the divider path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Code sources, their initial filter levels, the reset and the .tran line come from
* benches/strobe.py, which writes this file into the run folder. To rerun by hand, run ngspice
* on this deck from that folder with SIGNOFF_HEADER=header.spice and SIGNOFF_NETLIST=cells.spice.
.include strobe_stimulus.sp

* supply
Vdd vdd 0 PWL(0 0 50p {vdd})

* 10 GHz clock, 12 ps edges, through the clock receiver's 4-fin output stage
Vclock clock_src 0 PULSE(0 {vdd} 60p 12p 12p 38p 100p)
Rclock clock_src clock 100
Cw_clock clock 0 {2e-15*wscale}
Nrxp full clock vdd vdd pmos_lvt l=20n nfin=4
Nrxn full clock 0 0 nmos_lvt l=20n nfin=4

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

* divider reset, 100 ohm source
Rreset reset_src reset 100
Cw_reset reset 0 {2e-15*wscale}

* retiming flops, strobe line and the rest of the receive clock path, as in rx_slice
Xretime full reset code6 code5 code4 code3 code2 code1 code0
+ line6 line5 line4 line3 line2 line1 line0 vdd 0 strobe_retime
Xstrobe full delayed line6 line5 line4 line3 line2 line1 line0 vdd 0 strobe_delay
* duty trim at its middle code 32
Xtrim delayed trimmed vdd 0 0 0 0 0 vdd 0 duty_trim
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save full xstrobe.s1 xstrobe.s3 xstrobe.s5 xstrobe.s7 xstrobe.s9 xstrobe.s11 xstrobe.s13 xstrobe.s15 xstrobe.s17 xstrobe.s19 xstrobe.s21 xstrobe.s23 xstrobe.s25 delayed ck ckb i q ib qb sck0 sck1 sck2 sck3 line6 line5 line4 line3 line2 line1 line0
run
rusage all
wrdata strobe_line.txt full xstrobe.s1 xstrobe.s3 xstrobe.s5 xstrobe.s7 xstrobe.s9 xstrobe.s11 xstrobe.s13 xstrobe.s15 xstrobe.s17 xstrobe.s19 xstrobe.s21 xstrobe.s23 xstrobe.s25 delayed ck ckb i q ib qb sck0 sck1 sck2 sck3 line6 line5 line4 line3 line2 line1 line0
quit
.endc
.end
