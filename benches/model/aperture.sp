* model block run: slicer aperture, offset and resolution at the three thresholds in use
.include blocks.inc
.include stimulus.inc

* supplies
Vdd vdd 0 PWL(0 0 50p {vdd})

* slicer clocks: the bench's four phases through the sampling clock buffer, loaded as in rx_slice
Xsample ci cq cib cqb sck3 sck2 sck1 sck0 vdd 0 sampling_clock_buffer
Cpins0 sck0 0 {21*0.63e-15}
Cpins1 sck1 0 {21*0.63e-15}
Cpins2 sck2 0 {21*0.63e-15}
Cpins3 sck3 0 {21*0.63e-15}
Cw_sck0 sck0 0 {1e-15*wscale}
Cw_sck1 sck1 0 {1e-15*wscale}
Cw_sck2 sck2 0 {1e-15*wscale}
Cw_sck3 sck3 0 {1e-15*wscale}

* ladder, codes from stimulus.inc
Xladder h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0 0 0 0 pad_m vrefh vrefm vrefl vdd 0 reference_ladder
Cw_vrefh vrefh 0 {1e-15*wscale}
Cw_vrefm vrefm 0 {1e-15*wscale}
Cw_vrefl vrefl 0 {1e-15*wscale}

* One pad a threshold, each swinging about its own tap. The pad sees the line's 40 ohm and
* the 40 ohm termination in parallel. The free copy has no slicers, so it gives the pad
* voltage without kickback, as the model has it.
Rpad_l pad_l_src pad_l 20
Cpad_l pad_l 0 150f
Rfree_l pad_l_src free_l 20
Cfree_l free_l 0 150f
Rpad_m pad_m_src pad_m 20
Cpad_m pad_m 0 150f
Rfree_m pad_m_src free_m 20
Cfree_m free_m 0 150f
Rpad_h pad_h_src pad_h 20
Cpad_h pad_h 0 150f
Rfree_h pad_h_src free_h 20
Cfree_h free_h 0 150f

* slicers, four phases by three thresholds, trim codes from stimulus.inc
Xsa0l pad_l vrefl sck0 st0l6 st0l5 st0l4 st0l3 st0l2 st0l1 st0l0
+ op0l on0l vdd 0 strongarm
Xsr0l op0l on0l q0l qb0l vdd 0 sr_latch
Xsa0m pad_m vrefm sck0 st0m6 st0m5 st0m4 st0m3 st0m2 st0m1 st0m0
+ op0m on0m vdd 0 strongarm
Xsr0m op0m on0m q0m qb0m vdd 0 sr_latch
Xsa0h pad_h vrefh sck0 st0h6 st0h5 st0h4 st0h3 st0h2 st0h1 st0h0
+ op0h on0h vdd 0 strongarm
Xsr0h op0h on0h q0h qb0h vdd 0 sr_latch
Xsa1l pad_l vrefl sck1 st1l6 st1l5 st1l4 st1l3 st1l2 st1l1 st1l0
+ op1l on1l vdd 0 strongarm
Xsr1l op1l on1l q1l qb1l vdd 0 sr_latch
Xsa1m pad_m vrefm sck1 st1m6 st1m5 st1m4 st1m3 st1m2 st1m1 st1m0
+ op1m on1m vdd 0 strongarm
Xsr1m op1m on1m q1m qb1m vdd 0 sr_latch
Xsa1h pad_h vrefh sck1 st1h6 st1h5 st1h4 st1h3 st1h2 st1h1 st1h0
+ op1h on1h vdd 0 strongarm
Xsr1h op1h on1h q1h qb1h vdd 0 sr_latch
Xsa2l pad_l vrefl sck2 st2l6 st2l5 st2l4 st2l3 st2l2 st2l1 st2l0
+ op2l on2l vdd 0 strongarm
Xsr2l op2l on2l q2l qb2l vdd 0 sr_latch
Xsa2m pad_m vrefm sck2 st2m6 st2m5 st2m4 st2m3 st2m2 st2m1 st2m0
+ op2m on2m vdd 0 strongarm
Xsr2m op2m on2m q2m qb2m vdd 0 sr_latch
Xsa2h pad_h vrefh sck2 st2h6 st2h5 st2h4 st2h3 st2h2 st2h1 st2h0
+ op2h on2h vdd 0 strongarm
Xsr2h op2h on2h q2h qb2h vdd 0 sr_latch
Xsa3l pad_l vrefl sck3 st3l6 st3l5 st3l4 st3l3 st3l2 st3l1 st3l0
+ op3l on3l vdd 0 strongarm
Xsr3l op3l on3l q3l qb3l vdd 0 sr_latch
Xsa3m pad_m vrefm sck3 st3m6 st3m5 st3m4 st3m3 st3m2 st3m1 st3m0
+ op3m on3m vdd 0 strongarm
Xsr3m op3m on3m q3m qb3m vdd 0 sr_latch
Xsa3h pad_h vrefh sck3 st3h6 st3h5 st3h4 st3h3 st3h2 st3h1 st3h0
+ op3h on3h vdd 0 strongarm
Xsr3h op3h on3h q3h qb3h vdd 0 sr_latch

* wires between blocks
Cw_op0l op0l 0 {1e-15*wscale}
Cw_on0l on0l 0 {1e-15*wscale}
Cw_q0l q0l 0 {1e-15*wscale}
Cw_qb0l qb0l 0 {1e-15*wscale}
Cw_op0m op0m 0 {1e-15*wscale}
Cw_on0m on0m 0 {1e-15*wscale}
Cw_q0m q0m 0 {1e-15*wscale}
Cw_qb0m qb0m 0 {1e-15*wscale}
Cw_op0h op0h 0 {1e-15*wscale}
Cw_on0h on0h 0 {1e-15*wscale}
Cw_q0h q0h 0 {1e-15*wscale}
Cw_qb0h qb0h 0 {1e-15*wscale}
Cw_op1l op1l 0 {1e-15*wscale}
Cw_on1l on1l 0 {1e-15*wscale}
Cw_q1l q1l 0 {1e-15*wscale}
Cw_qb1l qb1l 0 {1e-15*wscale}
Cw_op1m op1m 0 {1e-15*wscale}
Cw_on1m on1m 0 {1e-15*wscale}
Cw_q1m q1m 0 {1e-15*wscale}
Cw_qb1m qb1m 0 {1e-15*wscale}
Cw_op1h op1h 0 {1e-15*wscale}
Cw_on1h on1h 0 {1e-15*wscale}
Cw_q1h q1h 0 {1e-15*wscale}
Cw_qb1h qb1h 0 {1e-15*wscale}
Cw_op2l op2l 0 {1e-15*wscale}
Cw_on2l on2l 0 {1e-15*wscale}
Cw_q2l q2l 0 {1e-15*wscale}
Cw_qb2l qb2l 0 {1e-15*wscale}
Cw_op2m op2m 0 {1e-15*wscale}
Cw_on2m on2m 0 {1e-15*wscale}
Cw_q2m q2m 0 {1e-15*wscale}
Cw_qb2m qb2m 0 {1e-15*wscale}
Cw_op2h op2h 0 {1e-15*wscale}
Cw_on2h on2h 0 {1e-15*wscale}
Cw_q2h q2h 0 {1e-15*wscale}
Cw_qb2h qb2h 0 {1e-15*wscale}
Cw_op3l op3l 0 {1e-15*wscale}
Cw_on3l on3l 0 {1e-15*wscale}
Cw_q3l q3l 0 {1e-15*wscale}
Cw_qb3l qb3l 0 {1e-15*wscale}
Cw_op3m op3m 0 {1e-15*wscale}
Cw_on3m on3m 0 {1e-15*wscale}
Cw_q3m q3m 0 {1e-15*wscale}
Cw_qb3m qb3m 0 {1e-15*wscale}
Cw_op3h op3h 0 {1e-15*wscale}
Cw_on3h on3h 0 {1e-15*wscale}
Cw_q3h q3h 0 {1e-15*wscale}
Cw_qb3h qb3h 0 {1e-15*wscale}

* The lane deck's step limit, so the slicers decide as they do in the lane
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save sck0 sck1 sck2 sck3 pad_l free_l pad_m free_m pad_h free_h vrefl vrefm vrefh op0l on0l op0m on0m op0h on0h op1l on1l op1m on1m op1h on1h op2l on2l op2m on2m op2h on2h op3l on3l op3m on3m op3h on3h
tran 1p 4.25n 0 2p uic
rusage all
wrdata aperture.txt sck0 sck1 sck2 sck3 pad_l free_l pad_m free_m pad_h free_h vrefl vrefm vrefh op0l on0l op0m on0m op0h on0h op1l on1l op1m on1m op1h on1h op2l on2l op2m on2m op2h on2h op3l on3l op3m on3m op3h on3h
quit
.endc
.end
