* mismatch_paths: one pin's four delay lines and phase buffers, codes 0 and 63

* benches/mismatch.py writes mismatch_cells.sp into the run folder: the model include, this
* seed's four lines and buffers (delay_line_0 to delay_line_3, phase_buffer_0 to phase_buffer_3)
* and each line's range trim (.param trim_0 to trim_3). The nominal trim pick runs the same deck
* with no mismatch and line k at trim k, then at trim k + 4 if none reaches the rule's floor.
* The unselected loads float with no DC path, so .ic starts them at their loaded node's level.
.include mismatch_cells.sp

* KLU gives the same delays as the default solver in a quarter less time
.options klu
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* range trims, three bits a line
Vtrim0_0 trim0_0 0 {(trim_0-2*floor(trim_0/2))*vdd}
Vtrim1_0 trim1_0 0 {(floor(trim_0/2)-2*floor(trim_0/4))*vdd}
Vtrim2_0 trim2_0 0 {floor(trim_0/4)*vdd}
Vtrim0_1 trim0_1 0 {(trim_1-2*floor(trim_1/2))*vdd}
Vtrim1_1 trim1_1 0 {(floor(trim_1/2)-2*floor(trim_1/4))*vdd}
Vtrim2_1 trim2_1 0 {floor(trim_1/4)*vdd}
Vtrim0_2 trim0_2 0 {(trim_2-2*floor(trim_2/2))*vdd}
Vtrim1_2 trim1_2 0 {(floor(trim_2/2)-2*floor(trim_2/4))*vdd}
Vtrim2_2 trim2_2 0 {floor(trim_2/4)*vdd}
Vtrim0_3 trim0_3 0 {(trim_3-2*floor(trim_3/2))*vdd}
Vtrim1_3 trim1_3 0 {(floor(trim_3/2)-2*floor(trim_3/4))*vdd}
Vtrim2_3 trim2_3 0 {floor(trim_3/4)*vdd}

* bench clock, 54 % high, each path behind its own 100 ohm
Vclock source 0 pulse(0 {vdd} 20p 12p 12p 96p 200p)

* paths at code 0
Rsource_low0 source in_low0 100
Cw_in_low0 in_low0 0 {1e-15*wscale}
Xline_low0 in_low0 out_low0 0 0 0 0 0 0 trim2_0 trim1_0 trim0_0 vdd 0 delay_line_0
Cw_out_low0 out_low0 0 {1e-15*wscale}
Xbuffer_low0 out_low0 ck_low0 ckb_low0 vdd 0 phase_buffer_0
Rsource_low1 source in_low1 100
Cw_in_low1 in_low1 0 {1e-15*wscale}
Xline_low1 in_low1 out_low1 0 0 0 0 0 0 trim2_1 trim1_1 trim0_1 vdd 0 delay_line_1
Cw_out_low1 out_low1 0 {1e-15*wscale}
Xbuffer_low1 out_low1 ck_low1 ckb_low1 vdd 0 phase_buffer_1
Rsource_low2 source in_low2 100
Cw_in_low2 in_low2 0 {1e-15*wscale}
Xline_low2 in_low2 out_low2 0 0 0 0 0 0 trim2_2 trim1_2 trim0_2 vdd 0 delay_line_2
Cw_out_low2 out_low2 0 {1e-15*wscale}
Xbuffer_low2 out_low2 ck_low2 ckb_low2 vdd 0 phase_buffer_2
Rsource_low3 source in_low3 100
Cw_in_low3 in_low3 0 {1e-15*wscale}
Xline_low3 in_low3 out_low3 0 0 0 0 0 0 trim2_3 trim1_3 trim0_3 vdd 0 delay_line_3
Cw_out_low3 out_low3 0 {1e-15*wscale}
Xbuffer_low3 out_low3 ck_low3 ckb_low3 vdd 0 phase_buffer_3

* the same lines at code 63
Rsource_high0 source in_high0 100
Cw_in_high0 in_high0 0 {1e-15*wscale}
Xline_high0 in_high0 out_high0 high high high high high high trim2_0 trim1_0 trim0_0 vdd 0 delay_line_0
Cw_out_high0 out_high0 0 {1e-15*wscale}
Xbuffer_high0 out_high0 ck_high0 ckb_high0 vdd 0 phase_buffer_0
Rsource_high1 source in_high1 100
Cw_in_high1 in_high1 0 {1e-15*wscale}
Xline_high1 in_high1 out_high1 high high high high high high trim2_1 trim1_1 trim0_1 vdd 0 delay_line_1
Cw_out_high1 out_high1 0 {1e-15*wscale}
Xbuffer_high1 out_high1 ck_high1 ckb_high1 vdd 0 phase_buffer_1
Rsource_high2 source in_high2 100
Cw_in_high2 in_high2 0 {1e-15*wscale}
Xline_high2 in_high2 out_high2 high high high high high high trim2_2 trim1_2 trim0_2 vdd 0 delay_line_2
Cw_out_high2 out_high2 0 {1e-15*wscale}
Xbuffer_high2 out_high2 ck_high2 ckb_high2 vdd 0 phase_buffer_2
Rsource_high3 source in_high3 100
Cw_in_high3 in_high3 0 {1e-15*wscale}
Xline_high3 in_high3 out_high3 high high high high high high trim2_3 trim1_3 trim0_3 vdd 0 delay_line_3
Cw_out_high3 out_high3 0 {1e-15*wscale}
Xbuffer_high3 out_high3 ck_high3 ckb_high3 vdd 0 phase_buffer_3

* four mux4 NAND inputs, one retimer clock and the serializer, plus the wire
Cload_ck_low0 ck_low0 0 11f
Cload_ckb_low0 ckb_low0 0 11f
Cload_ck_low1 ck_low1 0 11f
Cload_ckb_low1 ckb_low1 0 11f
Cload_ck_low2 ck_low2 0 11f
Cload_ckb_low2 ckb_low2 0 11f
Cload_ck_low3 ck_low3 0 11f
Cload_ckb_low3 ckb_low3 0 11f
Cload_ck_high0 ck_high0 0 11f
Cload_ckb_high0 ckb_high0 0 11f
Cload_ck_high1 ck_high1 0 11f
Cload_ckb_high1 ckb_high1 0 11f
Cload_ck_high2 ck_high2 0 11f
Cload_ckb_high2 ckb_high2 0 11f
Cload_ck_high3 ck_high3 0 11f
Cload_ckb_high3 ckb_high3 0 11f

* Start every path from its settled low state; the operating point otherwise needs gmin stepping
.nodeset v(xline_low0.buffered)={vdd} v(xline_low0.slow_a)=0 v(xline_low0.slow_b)={vdd} v(out_low0)=0
.nodeset v(xline_low0.head)={vdd} v(xline_low0.head_outer)={vdd} v(xline_low0.head_middle)={vdd} v(xline_low0.foot)=0 v(xline_low0.foot_outer)=0 v(xline_low0.foot_middle)=0
.nodeset v(xline_low0.trim0_n)={(1-trim_0+2*floor(trim_0/2))*vdd} v(xline_low0.trim1_n)={(1-floor(trim_0/2)+2*floor(trim_0/4))*vdd} v(xline_low0.trim2_n)={(1-floor(trim_0/4))*vdd}
.ic v(xline_low0.load_a0)=0 v(xline_low0.load_a1)=0 v(xline_low0.load_a2)=0 v(xline_low0.load_a3)=0 v(xline_low0.load_a4)=0 v(xline_low0.load_a5)=0
.ic v(xline_low0.load_b0)={vdd} v(xline_low0.load_b1)={vdd} v(xline_low0.load_b2)={vdd} v(xline_low0.load_b3)={vdd} v(xline_low0.load_b4)={vdd} v(xline_low0.load_b5)={vdd}
.nodeset v(xbuffer_low0.true_n)={vdd} v(xbuffer_low0.comp_n)=0 v(ck_low0)=0 v(ckb_low0)={vdd}
.nodeset v(xline_low1.buffered)={vdd} v(xline_low1.slow_a)=0 v(xline_low1.slow_b)={vdd} v(out_low1)=0
.nodeset v(xline_low1.head)={vdd} v(xline_low1.head_outer)={vdd} v(xline_low1.head_middle)={vdd} v(xline_low1.foot)=0 v(xline_low1.foot_outer)=0 v(xline_low1.foot_middle)=0
.nodeset v(xline_low1.trim0_n)={(1-trim_1+2*floor(trim_1/2))*vdd} v(xline_low1.trim1_n)={(1-floor(trim_1/2)+2*floor(trim_1/4))*vdd} v(xline_low1.trim2_n)={(1-floor(trim_1/4))*vdd}
.ic v(xline_low1.load_a0)=0 v(xline_low1.load_a1)=0 v(xline_low1.load_a2)=0 v(xline_low1.load_a3)=0 v(xline_low1.load_a4)=0 v(xline_low1.load_a5)=0
.ic v(xline_low1.load_b0)={vdd} v(xline_low1.load_b1)={vdd} v(xline_low1.load_b2)={vdd} v(xline_low1.load_b3)={vdd} v(xline_low1.load_b4)={vdd} v(xline_low1.load_b5)={vdd}
.nodeset v(xbuffer_low1.true_n)={vdd} v(xbuffer_low1.comp_n)=0 v(ck_low1)=0 v(ckb_low1)={vdd}
.nodeset v(xline_low2.buffered)={vdd} v(xline_low2.slow_a)=0 v(xline_low2.slow_b)={vdd} v(out_low2)=0
.nodeset v(xline_low2.head)={vdd} v(xline_low2.head_outer)={vdd} v(xline_low2.head_middle)={vdd} v(xline_low2.foot)=0 v(xline_low2.foot_outer)=0 v(xline_low2.foot_middle)=0
.nodeset v(xline_low2.trim0_n)={(1-trim_2+2*floor(trim_2/2))*vdd} v(xline_low2.trim1_n)={(1-floor(trim_2/2)+2*floor(trim_2/4))*vdd} v(xline_low2.trim2_n)={(1-floor(trim_2/4))*vdd}
.ic v(xline_low2.load_a0)=0 v(xline_low2.load_a1)=0 v(xline_low2.load_a2)=0 v(xline_low2.load_a3)=0 v(xline_low2.load_a4)=0 v(xline_low2.load_a5)=0
.ic v(xline_low2.load_b0)={vdd} v(xline_low2.load_b1)={vdd} v(xline_low2.load_b2)={vdd} v(xline_low2.load_b3)={vdd} v(xline_low2.load_b4)={vdd} v(xline_low2.load_b5)={vdd}
.nodeset v(xbuffer_low2.true_n)={vdd} v(xbuffer_low2.comp_n)=0 v(ck_low2)=0 v(ckb_low2)={vdd}
.nodeset v(xline_low3.buffered)={vdd} v(xline_low3.slow_a)=0 v(xline_low3.slow_b)={vdd} v(out_low3)=0
.nodeset v(xline_low3.head)={vdd} v(xline_low3.head_outer)={vdd} v(xline_low3.head_middle)={vdd} v(xline_low3.foot)=0 v(xline_low3.foot_outer)=0 v(xline_low3.foot_middle)=0
.nodeset v(xline_low3.trim0_n)={(1-trim_3+2*floor(trim_3/2))*vdd} v(xline_low3.trim1_n)={(1-floor(trim_3/2)+2*floor(trim_3/4))*vdd} v(xline_low3.trim2_n)={(1-floor(trim_3/4))*vdd}
.ic v(xline_low3.load_a0)=0 v(xline_low3.load_a1)=0 v(xline_low3.load_a2)=0 v(xline_low3.load_a3)=0 v(xline_low3.load_a4)=0 v(xline_low3.load_a5)=0
.ic v(xline_low3.load_b0)={vdd} v(xline_low3.load_b1)={vdd} v(xline_low3.load_b2)={vdd} v(xline_low3.load_b3)={vdd} v(xline_low3.load_b4)={vdd} v(xline_low3.load_b5)={vdd}
.nodeset v(xbuffer_low3.true_n)={vdd} v(xbuffer_low3.comp_n)=0 v(ck_low3)=0 v(ckb_low3)={vdd}
.nodeset v(xline_high0.buffered)={vdd} v(xline_high0.slow_a)=0 v(xline_high0.slow_b)={vdd} v(out_high0)=0
.nodeset v(xline_high0.head)={vdd} v(xline_high0.head_outer)={vdd} v(xline_high0.head_middle)={vdd} v(xline_high0.foot)=0 v(xline_high0.foot_outer)=0 v(xline_high0.foot_middle)=0
.nodeset v(xline_high0.trim0_n)={(1-trim_0+2*floor(trim_0/2))*vdd} v(xline_high0.trim1_n)={(1-floor(trim_0/2)+2*floor(trim_0/4))*vdd} v(xline_high0.trim2_n)={(1-floor(trim_0/4))*vdd}
.ic v(xline_high0.load_a0)=0 v(xline_high0.load_a1)=0 v(xline_high0.load_a2)=0 v(xline_high0.load_a3)=0 v(xline_high0.load_a4)=0 v(xline_high0.load_a5)=0
.ic v(xline_high0.load_b0)={vdd} v(xline_high0.load_b1)={vdd} v(xline_high0.load_b2)={vdd} v(xline_high0.load_b3)={vdd} v(xline_high0.load_b4)={vdd} v(xline_high0.load_b5)={vdd}
.nodeset v(xbuffer_high0.true_n)={vdd} v(xbuffer_high0.comp_n)=0 v(ck_high0)=0 v(ckb_high0)={vdd}
.nodeset v(xline_high1.buffered)={vdd} v(xline_high1.slow_a)=0 v(xline_high1.slow_b)={vdd} v(out_high1)=0
.nodeset v(xline_high1.head)={vdd} v(xline_high1.head_outer)={vdd} v(xline_high1.head_middle)={vdd} v(xline_high1.foot)=0 v(xline_high1.foot_outer)=0 v(xline_high1.foot_middle)=0
.nodeset v(xline_high1.trim0_n)={(1-trim_1+2*floor(trim_1/2))*vdd} v(xline_high1.trim1_n)={(1-floor(trim_1/2)+2*floor(trim_1/4))*vdd} v(xline_high1.trim2_n)={(1-floor(trim_1/4))*vdd}
.ic v(xline_high1.load_a0)=0 v(xline_high1.load_a1)=0 v(xline_high1.load_a2)=0 v(xline_high1.load_a3)=0 v(xline_high1.load_a4)=0 v(xline_high1.load_a5)=0
.ic v(xline_high1.load_b0)={vdd} v(xline_high1.load_b1)={vdd} v(xline_high1.load_b2)={vdd} v(xline_high1.load_b3)={vdd} v(xline_high1.load_b4)={vdd} v(xline_high1.load_b5)={vdd}
.nodeset v(xbuffer_high1.true_n)={vdd} v(xbuffer_high1.comp_n)=0 v(ck_high1)=0 v(ckb_high1)={vdd}
.nodeset v(xline_high2.buffered)={vdd} v(xline_high2.slow_a)=0 v(xline_high2.slow_b)={vdd} v(out_high2)=0
.nodeset v(xline_high2.head)={vdd} v(xline_high2.head_outer)={vdd} v(xline_high2.head_middle)={vdd} v(xline_high2.foot)=0 v(xline_high2.foot_outer)=0 v(xline_high2.foot_middle)=0
.nodeset v(xline_high2.trim0_n)={(1-trim_2+2*floor(trim_2/2))*vdd} v(xline_high2.trim1_n)={(1-floor(trim_2/2)+2*floor(trim_2/4))*vdd} v(xline_high2.trim2_n)={(1-floor(trim_2/4))*vdd}
.ic v(xline_high2.load_a0)=0 v(xline_high2.load_a1)=0 v(xline_high2.load_a2)=0 v(xline_high2.load_a3)=0 v(xline_high2.load_a4)=0 v(xline_high2.load_a5)=0
.ic v(xline_high2.load_b0)={vdd} v(xline_high2.load_b1)={vdd} v(xline_high2.load_b2)={vdd} v(xline_high2.load_b3)={vdd} v(xline_high2.load_b4)={vdd} v(xline_high2.load_b5)={vdd}
.nodeset v(xbuffer_high2.true_n)={vdd} v(xbuffer_high2.comp_n)=0 v(ck_high2)=0 v(ckb_high2)={vdd}
.nodeset v(xline_high3.buffered)={vdd} v(xline_high3.slow_a)=0 v(xline_high3.slow_b)={vdd} v(out_high3)=0
.nodeset v(xline_high3.head)={vdd} v(xline_high3.head_outer)={vdd} v(xline_high3.head_middle)={vdd} v(xline_high3.foot)=0 v(xline_high3.foot_outer)=0 v(xline_high3.foot_middle)=0
.nodeset v(xline_high3.trim0_n)={(1-trim_3+2*floor(trim_3/2))*vdd} v(xline_high3.trim1_n)={(1-floor(trim_3/2)+2*floor(trim_3/4))*vdd} v(xline_high3.trim2_n)={(1-floor(trim_3/4))*vdd}
.ic v(xline_high3.load_a0)=0 v(xline_high3.load_a1)=0 v(xline_high3.load_a2)=0 v(xline_high3.load_a3)=0 v(xline_high3.load_a4)=0 v(xline_high3.load_a5)=0
.ic v(xline_high3.load_b0)={vdd} v(xline_high3.load_b1)={vdd} v(xline_high3.load_b2)={vdd} v(xline_high3.load_b3)={vdd} v(xline_high3.load_b4)={vdd} v(xline_high3.load_b5)={vdd}
.nodeset v(xbuffer_high3.true_n)={vdd} v(xbuffer_high3.comp_n)=0 v(ck_high3)=0 v(ckb_high3)={vdd}

* The second rising edge is read. The floating switch nodes settle within the first cycle, and
* the third edge gives the same delays within 1 fs. The latest edge read is ckb of line 3 at
* trim 3 and code 63 in the nominal pick at tt, at 325 ps, so the run stops 15 ps later. A 1 ps step
* limit moves every delay by about 0.025 ps against 0.5 ps, and the differences between paths
* by under 0.01 ps.
.control
set num_threads=1
tran 0.2p 340p 0 1p
meas tran ckrise_low0 trig v(source) val=$&half rise=2 targ v(ck_low0) val=$&half rise=2
meas tran ckbfall_low0 trig v(source) val=$&half rise=2 targ v(ckb_low0) val=$&half fall=2
meas tran ckrise_low1 trig v(source) val=$&half rise=2 targ v(ck_low1) val=$&half rise=2
meas tran ckbfall_low1 trig v(source) val=$&half rise=2 targ v(ckb_low1) val=$&half fall=2
meas tran ckrise_low2 trig v(source) val=$&half rise=2 targ v(ck_low2) val=$&half rise=2
meas tran ckbfall_low2 trig v(source) val=$&half rise=2 targ v(ckb_low2) val=$&half fall=2
meas tran ckrise_low3 trig v(source) val=$&half rise=2 targ v(ck_low3) val=$&half rise=2
meas tran ckbfall_low3 trig v(source) val=$&half rise=2 targ v(ckb_low3) val=$&half fall=2
meas tran ckrise_high0 trig v(source) val=$&half rise=2 targ v(ck_high0) val=$&half rise=2
meas tran ckbfall_high0 trig v(source) val=$&half rise=2 targ v(ckb_high0) val=$&half fall=2
meas tran ckrise_high1 trig v(source) val=$&half rise=2 targ v(ck_high1) val=$&half rise=2
meas tran ckbfall_high1 trig v(source) val=$&half rise=2 targ v(ckb_high1) val=$&half fall=2
meas tran ckrise_high2 trig v(source) val=$&half rise=2 targ v(ck_high2) val=$&half rise=2
meas tran ckbfall_high2 trig v(source) val=$&half rise=2 targ v(ckb_high2) val=$&half fall=2
meas tran ckrise_high3 trig v(source) val=$&half rise=2 targ v(ck_high3) val=$&half rise=2
meas tran ckbfall_high3 trig v(source) val=$&half rise=2 targ v(ckb_high3) val=$&half fall=2
rusage all
.endc
.end
