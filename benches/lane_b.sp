* akapam lane deck b: a run-in word and the second half of the PRBS
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include lane_circuit.sp

* Sources, register levels, initial conditions and the .tran line come from benches/lane.py,
* which writes this file into the run folder. To rerun by hand, run ngspice on this deck from
* that folder with SIGNOFF_HEADER=header.spice and SIGNOFF_NETLIST=cells.spice.
.include lane_b_stimulus.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save txpad rxpad txckpad rxckpad sck0 sck1 sck2 sck3 q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h i(vdd_tx) i(vdd_txck) i(vdd_rx) i(vdd_rxck) i(vdd_tq) i(vdd_tc) xrx.vrefl xrx.vrefm xrx.vrefh clk1g25_ck clk1g25_dq wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
rusage all
wrdata lane_b.txt txpad rxpad txckpad rxckpad sck0 sck1 sck2 sck3 q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h i(vdd_tx) i(vdd_txck) i(vdd_rx) i(vdd_rxck) i(vdd_tq) i(vdd_tc) xrx.vrefl xrx.vrefm xrx.vrefh clk1g25_ck clk1g25_dq wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
quit
.endc
.end
