* mismatch_mux: one mux4 and its predriver, rising and falling output at each slot boundary

* benches/mismatch.py writes mux_cells.sp into the run folder: the model include and this
* seed's mux4_0 and predriver_0.
.include mux_cells.sp
.csparam half={vdd/2}

Vdd vdd 0 {vdd}

* quarter-rate clocks, 50 % high, phase i rising at 20 + 50 i ps, each behind 100 ohm
Vck0 ck0_source 0 pulse(0 {vdd} 20p 12p 12p 88p 200p)
Vck1 ck1_source 0 pulse(0 {vdd} 70p 12p 12p 88p 200p)
Vck2 ck2_source 0 pulse(0 {vdd} 120p 12p 12p 88p 200p)
Vck3 ck3_source 0 pulse(0 {vdd} 170p 12p 12p 88p 200p)
Vckb0 ckb0_source 0 pulse({vdd} 0 20p 12p 12p 88p 200p)
Vckb1 ckb1_source 0 pulse({vdd} 0 70p 12p 12p 88p 200p)
Vckb2 ckb2_source 0 pulse({vdd} 0 120p 12p 12p 88p 200p)
Vckb3 ckb3_source 0 pulse({vdd} 0 170p 12p 12p 88p 200p)
Rck0 ck0_source ck0 100
Rck1 ck1_source ck1 100
Rck2 ck2_source ck2 100
Rck3 ck3_source ck3 100
Rckb0 ckb0_source ckb0 100
Rckb1 ckb1_source ckb1 100
Rckb2 ckb2_source ckb2 100
Rckb3 ckb3_source ckb3 100
* three more mux4, the retimer and the serializer on every clock, plus the wire
Cload_ck0 ck0 0 8f
Cload_ck1 ck1 0 8f
Cload_ck2 ck2 0 8f
Cload_ck3 ck3 0 8f
Cload_ckb0 ckb0 0 8f
Cload_ckb1 ckb1 0 8f
Cload_ckb2 ckb2 0 8f
Cload_ckb3 ckb3 0 8f

* Data 1010 (d1 and d3 high) for two periods, then 0101. Each bit changes 50 ps after its
* window closes, as the serializer's do, so every boundary shows a rise and a fall.
Vd0 d0_source 0 pwl(0 0 320p 0 332p {vdd})
Vd1 d1_source 0 pwl(0 {vdd} 370p {vdd} 382p 0)
Vd2 d2_source 0 pwl(0 0 420p 0 432p {vdd})
Vd3 d3_source 0 pwl(0 {vdd} 470p {vdd} 482p 0)
Rd0 d0_source d0 100
Rd1 d1_source d1 100
Rd2 d2_source d2 100
Rd3 d3_source d3 100
Cw_d0 d0 0 {1e-15*wscale}
Cw_d1 d1 0 {1e-15*wscale}
Cw_d2 d2 0 {1e-15*wscale}
Cw_d3 d3 0 {1e-15*wscale}

* mux and the predriver it drives; the segment's gates load the predriver
Xmux d3 d2 d1 d0 ck3 ck2 ck1 ck0 ckb3 ckb2 ckb1 ckb0 segment vdd 0 mux4_0
Cw_segment segment 0 {1e-15*wscale}
Xpredriver segment vdd pu_n pd vdd 0 predriver_0
Cgate_pu_n pu_n 0 36f
Cgate_pd pd 0 25f
Cw_pu_n pu_n 0 {1e-15*wscale}
Cw_pd pd 0 {1e-15*wscale}

* Every clock is low at the start, so every sel is high and the output low. The operating point
* fails gmin stepping (singular at the sel nodes) and needs source stepping, so the run starts
* from these levels with uic. The first period settles, and the delays agree with an operating
* point start within 0.01 fs.
.ic v(xmux.sel0)={vdd} v(xmux.sel1)={vdd} v(xmux.sel2)={vdd} v(xmux.sel3)={vdd}
.ic v(xmux.merge)=0 v(xmux.mergeb)={vdd} v(segment)=0
.ic v(xpredriver.inb)={vdd} v(xpredriver.enb)=0 v(xpredriver.pu_on)=0 v(xpredriver.nor_mid)={vdd}
.ic v(xpredriver.pd_off)=0 v(xpredriver.nand_mid)=0 v(pu_n)={vdd} v(pd)={vdd}

* Boundary i of period k is the rise of ck i in that period. The first period settles.
.control
set num_threads=1
tran 0.2p 680p 0 1p uic
meas tran fall_0 trig v(ck0) val=$&half rise=2 targ v(segment) val=$&half fall=1 td=220p
meas tran rise_1 trig v(ck1) val=$&half rise=2 targ v(segment) val=$&half rise=1 td=270p
meas tran fall_2 trig v(ck2) val=$&half rise=2 targ v(segment) val=$&half fall=1 td=320p
meas tran rise_3 trig v(ck3) val=$&half rise=2 targ v(segment) val=$&half rise=1 td=370p
meas tran fall_1 trig v(ck1) val=$&half rise=3 targ v(segment) val=$&half fall=1 td=470p
meas tran rise_2 trig v(ck2) val=$&half rise=3 targ v(segment) val=$&half rise=1 td=520p
meas tran fall_3 trig v(ck3) val=$&half rise=3 targ v(segment) val=$&half fall=1 td=570p
meas tran rise_0 trig v(ck0) val=$&half rise=4 targ v(segment) val=$&half rise=1 td=620p
rusage all
.endc
.end
