* rx_slice: DRAM-side receiver of one DQ pin with the forwarded-clock path
.subckt rx_slice pad ckpad reset s6 s5 s4 s3 s2 s1 s0 d5 d4 d3 d2 d1 d0
+ h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0 en
+ q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h sck0 sck1 sck2 sck3
+ t0l6 t0l5 t0l4 t0l3 t0l2 t0l1 t0l0
+ t0m6 t0m5 t0m4 t0m3 t0m2 t0m1 t0m0
+ t0h6 t0h5 t0h4 t0h3 t0h2 t0h1 t0h0
+ t1l6 t1l5 t1l4 t1l3 t1l2 t1l1 t1l0
+ t1m6 t1m5 t1m4 t1m3 t1m2 t1m1 t1m0
+ t1h6 t1h5 t1h4 t1h3 t1h2 t1h1 t1h0
+ t2l6 t2l5 t2l4 t2l3 t2l2 t2l1 t2l0
+ t2m6 t2m5 t2m4 t2m3 t2m2 t2m1 t2m0
+ t2h6 t2h5 t2h4 t2h3 t2h2 t2h1 t2h0
+ t3l6 t3l5 t3l4 t3l3 t3l2 t3l1 t3l0
+ t3m6 t3m5 t3m4 t3m3 t3m2 t3m1 t3m0
+ t3h6 t3h5 t3h4 t3h3 t3h2 t3h1 t3h0
+ cal_h cal_m cal_l vdd vddck vtq vtc vss

* pads, ESD and termination
Cpad pad vss 150f
Cpadck ckpad vss 150f
Xtermdq pad en vtq vss termination
Xtermck ckpad en vtc vss termination

* thresholds
Xladder h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0 cal_h cal_m cal_l pad
+ vrefh vrefm vrefl vdd vss reference_ladder

* forwarded clock to the four sampling phases
Xckrx ckpad vrefm ckfull vddck vss clock_receiver
Xretime ckfull reset s6 s5 s4 s3 s2 s1 s0 code6 code5 code4 code3 code2 code1 code0 vddck vss strobe_retime
Xstrobe ckfull ckdel code6 code5 code4 code3 code2 code1 code0 vddck vss strobe_delay
Xtrim ckdel cktrim d5 d4 d3 d2 d1 d0 vddck vss duty_trim
Xsplit cktrim rck rckb vddck vss phase_buffer
Xdivide rck rckb reset ri rq rib rqb vddck vss divider
Xsample ri rq rib rqb sck3 sck2 sck1 sck0 vddck vss sampling_clock_buffer

* the other seven pins: 21 slicer clocks a phase, 0.63 fF each (slicer bench)
Cpins0 sck0 vss {21*0.63e-15}
Cpins1 sck1 vss {21*0.63e-15}
Cpins2 sck2 vss {21*0.63e-15}
Cpins3 sck3 vss {21*0.63e-15}

* slicers, four phases by three thresholds, each with its own 7-bit offset trim
Xsa0l pad vrefl sck0 t0l6 t0l5 t0l4 t0l3 t0l2 t0l1 t0l0 op0l on0l vdd vss strongarm
Xsr0l op0l on0l q0l qb0l vdd vss sr_latch
Xsa0m pad vrefm sck0 t0m6 t0m5 t0m4 t0m3 t0m2 t0m1 t0m0 op0m on0m vdd vss strongarm
Xsr0m op0m on0m q0m qb0m vdd vss sr_latch
Xsa0h pad vrefh sck0 t0h6 t0h5 t0h4 t0h3 t0h2 t0h1 t0h0 op0h on0h vdd vss strongarm
Xsr0h op0h on0h q0h qb0h vdd vss sr_latch
Xsa1l pad vrefl sck1 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1 t1l0 op1l on1l vdd vss strongarm
Xsr1l op1l on1l q1l qb1l vdd vss sr_latch
Xsa1m pad vrefm sck1 t1m6 t1m5 t1m4 t1m3 t1m2 t1m1 t1m0 op1m on1m vdd vss strongarm
Xsr1m op1m on1m q1m qb1m vdd vss sr_latch
Xsa1h pad vrefh sck1 t1h6 t1h5 t1h4 t1h3 t1h2 t1h1 t1h0 op1h on1h vdd vss strongarm
Xsr1h op1h on1h q1h qb1h vdd vss sr_latch
Xsa2l pad vrefl sck2 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1 t2l0 op2l on2l vdd vss strongarm
Xsr2l op2l on2l q2l qb2l vdd vss sr_latch
Xsa2m pad vrefm sck2 t2m6 t2m5 t2m4 t2m3 t2m2 t2m1 t2m0 op2m on2m vdd vss strongarm
Xsr2m op2m on2m q2m qb2m vdd vss sr_latch
Xsa2h pad vrefh sck2 t2h6 t2h5 t2h4 t2h3 t2h2 t2h1 t2h0 op2h on2h vdd vss strongarm
Xsr2h op2h on2h q2h qb2h vdd vss sr_latch
Xsa3l pad vrefl sck3 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1 t3l0 op3l on3l vdd vss strongarm
Xsr3l op3l on3l q3l qb3l vdd vss sr_latch
Xsa3m pad vrefm sck3 t3m6 t3m5 t3m4 t3m3 t3m2 t3m1 t3m0 op3m on3m vdd vss strongarm
Xsr3m op3m on3m q3m qb3m vdd vss sr_latch
Xsa3h pad vrefh sck3 t3h6 t3h5 t3h4 t3h3 t3h2 t3h1 t3h0 op3h on3h vdd vss strongarm
Xsr3h op3h on3h q3h qb3h vdd vss sr_latch

* wires between blocks
Cw_vrefh vrefh vss {1e-15*wscale}
Cw_vrefm vrefm vss {1e-15*wscale}
Cw_vrefl vrefl vss {1e-15*wscale}
Cw_ckfull ckfull vss {1e-15*wscale}
Cw_ckdel ckdel vss {1e-15*wscale}
Cw_cktrim cktrim vss {1e-15*wscale}
Cw_code6 code6 vss {1e-15*wscale}
Cw_code5 code5 vss {1e-15*wscale}
Cw_code4 code4 vss {1e-15*wscale}
Cw_code3 code3 vss {1e-15*wscale}
Cw_code2 code2 vss {1e-15*wscale}
Cw_code1 code1 vss {1e-15*wscale}
Cw_code0 code0 vss {1e-15*wscale}
Cw_rck rck vss {1e-15*wscale}
Cw_rckb rckb vss {1e-15*wscale}
Cw_ri ri vss {1e-15*wscale}
Cw_rq rq vss {1e-15*wscale}
Cw_rib rib vss {1e-15*wscale}
Cw_rqb rqb vss {1e-15*wscale}
Cw_sck0 sck0 vss {1e-15*wscale}
Cw_sck1 sck1 vss {1e-15*wscale}
Cw_sck2 sck2 vss {1e-15*wscale}
Cw_sck3 sck3 vss {1e-15*wscale}
Cw_op0l op0l vss {1e-15*wscale}
Cw_on0l on0l vss {1e-15*wscale}
Cw_q0l q0l vss {1e-15*wscale}
Cw_qb0l qb0l vss {1e-15*wscale}
Cw_op0m op0m vss {1e-15*wscale}
Cw_on0m on0m vss {1e-15*wscale}
Cw_q0m q0m vss {1e-15*wscale}
Cw_qb0m qb0m vss {1e-15*wscale}
Cw_op0h op0h vss {1e-15*wscale}
Cw_on0h on0h vss {1e-15*wscale}
Cw_q0h q0h vss {1e-15*wscale}
Cw_qb0h qb0h vss {1e-15*wscale}
Cw_op1l op1l vss {1e-15*wscale}
Cw_on1l on1l vss {1e-15*wscale}
Cw_q1l q1l vss {1e-15*wscale}
Cw_qb1l qb1l vss {1e-15*wscale}
Cw_op1m op1m vss {1e-15*wscale}
Cw_on1m on1m vss {1e-15*wscale}
Cw_q1m q1m vss {1e-15*wscale}
Cw_qb1m qb1m vss {1e-15*wscale}
Cw_op1h op1h vss {1e-15*wscale}
Cw_on1h on1h vss {1e-15*wscale}
Cw_q1h q1h vss {1e-15*wscale}
Cw_qb1h qb1h vss {1e-15*wscale}
Cw_op2l op2l vss {1e-15*wscale}
Cw_on2l on2l vss {1e-15*wscale}
Cw_q2l q2l vss {1e-15*wscale}
Cw_qb2l qb2l vss {1e-15*wscale}
Cw_op2m op2m vss {1e-15*wscale}
Cw_on2m on2m vss {1e-15*wscale}
Cw_q2m q2m vss {1e-15*wscale}
Cw_qb2m qb2m vss {1e-15*wscale}
Cw_op2h op2h vss {1e-15*wscale}
Cw_on2h on2h vss {1e-15*wscale}
Cw_q2h q2h vss {1e-15*wscale}
Cw_qb2h qb2h vss {1e-15*wscale}
Cw_op3l op3l vss {1e-15*wscale}
Cw_on3l on3l vss {1e-15*wscale}
Cw_q3l q3l vss {1e-15*wscale}
Cw_qb3l qb3l vss {1e-15*wscale}
Cw_op3m op3m vss {1e-15*wscale}
Cw_on3m on3m vss {1e-15*wscale}
Cw_q3m q3m vss {1e-15*wscale}
Cw_qb3m qb3m vss {1e-15*wscale}
Cw_op3h op3h vss {1e-15*wscale}
Cw_on3h on3h vss {1e-15*wscale}
Cw_q3h q3h vss {1e-15*wscale}
Cw_qb3h qb3h vss {1e-15*wscale}
.ends rx_slice
