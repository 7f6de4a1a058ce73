* lane circuit shared by decks a and b, one DQ between two neighbours with the forwarded clock, channel and receiver
.include lane_transmit.sp
.include ../spice/rx_slice.sp
.include ../channel/channel.sp

* KLU: on this deck cut at 3.6 ns (tt) it took 21 % less time than the default solver for the
* same Newton iterations, with crossings within 0.3 ps and the receive pad within 1.4 mV.
* The maximum step stays 2 ps: at 4 ps the run stops on a time step too small at clk_i.
.options klu

* receive and neighbour supplies
Vdd_rx vdd_rx 0 PWL(0 0 50p {vdd})
Vdd_rxck vdd_rxck 0 PWL(0 0 50p {vdd})
Vdd_tq vdd_tq 0 PWL(0 0 50p {vdd})
Vdd_tc vdd_tc 0 PWL(0 0 50p {vdd})
Vdd_agg vdd_agg 0 PWL(0 0 50p {vdd})

* neighbours, 40 ohm sources with pads and far-end termination
Ragg_a agg_a_src near_a 40
Cpadnear_a near_a 0 150f
Cpadfar_a far_a 0 150f
Rterm_a far_a vdd_agg 40
Ragg_b agg_b_src near_b 40
Cpadnear_b near_b 0 150f
Cpadfar_b far_b 0 150f
Rterm_b far_b vdd_agg 40

* channel
Xchannel near_a txpad near_b far_a rxpad far_b channel3
Xclockline txckpad rxckpad channel1

* receiver
Xrx rxpad rxckpad rst strobe6 strobe5 strobe4 strobe3 strobe2 strobe1 strobe0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ th5 th4 th3 th2 th1 th0 tm5 tm4 tm3 tm2 tm1 tm0 tl5 tl4 tl3 tl2 tl1 tl0 term_en
+ q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h sck0 sck1 sck2 sck3
+ st0l6 st0l5 st0l4 st0l3 st0l2 st0l1 st0l0
+ st0m6 st0m5 st0m4 st0m3 st0m2 st0m1 st0m0
+ st0h6 st0h5 st0h4 st0h3 st0h2 st0h1 st0h0
+ st1l6 st1l5 st1l4 st1l3 st1l2 st1l1 st1l0
+ st1m6 st1m5 st1m4 st1m3 st1m2 st1m1 st1m0
+ st1h6 st1h5 st1h4 st1h3 st1h2 st1h1 st1h0
+ st2l6 st2l5 st2l4 st2l3 st2l2 st2l1 st2l0
+ st2m6 st2m5 st2m4 st2m3 st2m2 st2m1 st2m0
+ st2h6 st2h5 st2h4 st2h3 st2h2 st2h1 st2h0
+ st3l6 st3l5 st3l4 st3l3 st3l2 st3l1 st3l0
+ st3m6 st3m5 st3m4 st3m3 st3m2 st3m1 st3m0
+ st3h6 st3h5 st3h4 st3h3 st3h2 st3h1 st3h0
+ cal_h cal_m cal_l vdd_rx vdd_rxck vdd_tq vdd_tc 0 rx_slice

* decision flops of the logic
Cq0l q0l 0 1f
Cq0m q0m 0 1f
Cq0h q0h 0 1f
Cq1l q1l 0 1f
Cq1m q1m 0 1f
Cq1h q1h 0 1f
Cq2l q2l 0 1f
Cq2m q2m 0 1f
Cq2h q2h 0 1f
Cq3l q3l 0 1f
Cq3m q3m 0 1f
Cq3h q3h 0 1f
