* serializer_hold: words held 400 ps on the serializers' dynamic nodes, clocks from the divider

* benches/serializer_hold.py writes serializer_cells.sp (models and cells) and
* serializer_words.sp (the word sources) into the run folder. To rerun by hand, run ngspice
* on this deck from that folder.
.include serializer_cells.sp
.include serializer_words.sp

Vdd vdd 0 pwl(0 0 50p {vdd})

* phase buffer outputs, 5 GHz, 50 % duty, 50 ohm sources
Vck0 ck0_src 0 pulse(0 {vdd} 94p 12p 12p 88p 200p)
Vck1 ck1_src 0 pulse(0 {vdd} 144p 12p 12p 88p 200p)
Vck2 ck2_src 0 pulse(0 {vdd} 194p 12p 12p 88p 200p)
Vck3 ck3_src 0 pulse(0 {vdd} 244p 12p 12p 88p 200p)
Rck0 ck0_src ck0 50
Rck1 ck1_src ck1 50
Rck2 ck2_src ck2 50
Rck3 ck3_src ck3 50
Cw_ck0 ck0 0 {1e-15*wscale}
Cw_ck1 ck1 0 {1e-15*wscale}
Cw_ck2 ck2 0 {1e-15*wscale}
Cw_ck3 ck3 0 {1e-15*wscale}

* reset, released at 400 ps, halfway between two ck0 rising edges
Vrst rst_src 0 pwl(0 {vdd} 394p {vdd} 406p 0)
Rrst rst_src rst 100
Cw_rst rst 0 {2e-15*wscale}

* word clocks
Xdiv ck0 rst clk2g5 clk1g25 vdd 0 clock_divider
Cw_clk2g5 clk2g5 0 {1e-15*wscale}
Cw_clk1g25 clk1g25 0 {1e-15*wscale}
* the logic's clock pins on the 1.25 GHz clock, as the divider was sized for
Clogic clk1g25 0 5f

* both bit planes, as in a transmitter
Xsm wm15 wm14 wm13 wm12 wm11 wm10 wm9 wm8 wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0
+ clk1g25 clk2g5 ck3 ck2 ck1 ck0 mq3 mq2 mq1 mq0 vdd 0 serializer
Xsl wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ clk1g25 clk2g5 ck3 ck2 ck1 ck0 lq3 lq2 lq1 lq0 vdd 0 serializer
Cw_mq0 mq0 0 {1e-15*wscale}
Cw_mq1 mq1 0 {1e-15*wscale}
Cw_mq2 mq2 0 {1e-15*wscale}
Cw_mq3 mq3 0 {1e-15*wscale}
Cw_lq0 lq0 0 {1e-15*wscale}
Cw_lq1 lq1 0 {1e-15*wscale}
Cw_lq2 lq2 0 {1e-15*wscale}
Cw_lq3 lq3 0 {1e-15*wscale}

* retimers, each on the edge that closes its slot's windows
Xret0 mq0 lq0 ck2 t2_0 t1_0 t0_0 em0 vdd 0 retimer
Xret1 mq1 lq1 ck3 t2_1 t1_1 t0_1 em1 vdd 0 retimer
Xret2 mq2 lq2 ck0 t2_2 t1_2 t0_2 em2 vdd 0 retimer
Xret3 mq3 lq3 ck1 t2_3 t1_3 t0_3 em3 vdd 0 retimer
Cw_t2_0 t2_0 0 {1e-15*wscale}
Cw_t1_0 t1_0 0 {1e-15*wscale}
Cw_t0_0 t0_0 0 {1e-15*wscale}
Cw_em0 em0 0 {1e-15*wscale}
Cw_t2_1 t2_1 0 {1e-15*wscale}
Cw_t1_1 t1_1 0 {1e-15*wscale}
Cw_t0_1 t0_1 0 {1e-15*wscale}
Cw_em1 em1 0 {1e-15*wscale}
Cw_t2_2 t2_2 0 {1e-15*wscale}
Cw_t1_2 t1_2 0 {1e-15*wscale}
Cw_t0_2 t0_2 0 {1e-15*wscale}
Cw_em2 em2 0 {1e-15*wscale}
Cw_t2_3 t2_3 0 {1e-15*wscale}
Cw_t1_3 t1_3 0 {1e-15*wscale}
Cw_t0_3 t0_3 0 {1e-15*wscale}
Cw_em3 em3 0 {1e-15*wscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 7.2n 0 1p
wrdata serializer_hold.txt v(clk1g25) v(clk2g5) v(ck0) v(ck1) v(ck2) v(ck3)
+ v(mq0) v(mq1) v(mq2) v(mq3) v(lq0) v(lq1) v(lq2) v(lq3)
+ v(xsm.load0) v(xsm.load1) v(xsm.load2) v(xsm.load3) v(xsm.load4) v(xsm.load5) v(xsm.load6) v(xsm.load7)
+ v(xsm.take8) v(xsm.take9) v(xsm.take10) v(xsm.take11) v(xsm.take12) v(xsm.take13) v(xsm.take14) v(xsm.take15)
+ v(xsm.hold8) v(xsm.hold9) v(xsm.hold10) v(xsm.hold11) v(xsm.hold12) v(xsm.hold13) v(xsm.hold14) v(xsm.hold15)
+ v(xsl.load0) v(xsl.load1) v(xsl.load2) v(xsl.load3) v(xsl.load4) v(xsl.load5) v(xsl.load6) v(xsl.load7)
+ v(xsl.take8) v(xsl.take9) v(xsl.take10) v(xsl.take11) v(xsl.take12) v(xsl.take13) v(xsl.take14) v(xsl.take15)
+ v(xsl.hold8) v(xsl.hold9) v(xsl.hold10) v(xsl.hold11) v(xsl.hold12) v(xsl.hold13) v(xsl.hold14) v(xsl.hold15)
rusage all
.endc

.end
