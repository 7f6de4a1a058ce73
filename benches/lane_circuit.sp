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
+ vdd_rx vdd_rxck vdd_tq vdd_tc 0 rx_slice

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
