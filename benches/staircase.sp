* staircase: DQ transmitter output stage, channel and receive termination, one level held at a time
* Run from a folder holding staircase_input.sp (header, netlist, segment inputs, stop).
.include staircase_input.sp
.include ../channel/channel.sp

* supplies
* The run starts from the operating point at level 0, so level 0 needs no start-up of its own
Vdd vdd 0 {vdd}
Vterm vdd_term 0 {vdd}
Vhi hi 0 {vdd}

* segment inputs
* Each mux4 output is a bench source behind 100 ohm, with 12 ps tanh edges from the input file.
* The levels are static, so the mux4's own output stage only shapes the edges.
Rseg0 seg0_src seg0 100
Rseg1 seg1_src seg1 100
Rseg2 seg2_src seg2 100
Rsegem segem_src segem 100

* predrivers and output stage, as in tx_slice
Xpre0 seg0  vdd pun0 pd0 vdd 0 predriver
Xpre1 seg1  vdd pun1 pd1 vdd 0 predriver
Xpre2 seg2  vdd pun2 pd2 vdd 0 predriver
Xpree segem vdd pune pde vdd 0 predriver
Xseg0 pun0 pd0 txpad vdd 0 driver_segment
Xseg1 pun1 pd1 txpad vdd 0 driver_segment
Xseg2 pun2 pd2 txpad vdd 0 driver_segment

* de-emphasis off: code 0 leaves every slice deselected
Xsege pune pde 0 0 0 txpad vdd 0 deemphasis_segment

* detector switch open
Xtap txpad 0 bus vdd 0 detector_switch
Cbus bus 0 2f

* pad and ESD
Cpad txpad 0 150f

* wires between blocks
Cw_seg0 seg0 0 {1e-15*wscale}
Cw_seg1 seg1 0 {1e-15*wscale}
Cw_seg2 seg2 0 {1e-15*wscale}
Cw_segem segem 0 {1e-15*wscale}
Cw_pun0 pun0 0 {1e-15*wscale}
Cw_pun1 pun1 0 {1e-15*wscale}
Cw_pun2 pun2 0 {1e-15*wscale}
Cw_pune pune 0 {1e-15*wscale}
Cw_pd0 pd0 0 {1e-15*wscale}
Cw_pd1 pd1 0 {1e-15*wscale}
Cw_pd2 pd2 0 {1e-15*wscale}
Cw_pde pde 0 {1e-15*wscale}

* quiet neighbours, idle high behind 40 ohm and terminated at the far pad
Ragg_a vdd near_a 40
Cpadnear_a near_a 0 150f
Cpadfar_a far_a 0 150f
Rterm_a far_a vdd_term 40
Ragg_b vdd near_b 40
Cpadnear_b near_b 0 150f
Cpadfar_b far_b 0 150f
Rterm_b far_b vdd_term 40

* channel
Xchannel near_a txpad near_b far_a rxpad far_b channel3

* receive pad
Cpad_rx rxpad 0 150f
Xterm rxpad hi vdd_term 0 termination

* KLU and the 2 ps maximum step, as in the lane deck
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save txpad rxpad
tran 1p $&stop 0 2p
wrdata staircase.txt txpad rxpad
rusage all
quit
.endc
.end
