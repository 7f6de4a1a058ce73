* akapam lane deck b: a lead-in word and the second half of the PRBS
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
save txpad rxpad txckpad rxckpad sck0 sck1 sck2 sck3 q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h i(vdd_tx) i(vdd_txck) i(vdd_rx) i(vdd_rxck) i(vdd_tq) i(vdd_tc) xrx.vrefl xrx.vrefm xrx.vrefh
run
rusage all
wrdata lane_b.txt txpad rxpad txckpad rxckpad sck0 sck1 sck2 sck3 q0l q0m q0h q1l q1m q1h q2l q2m q2h q3l q3m q3h i(vdd_tx) i(vdd_txck) i(vdd_rx) i(vdd_rxck) i(vdd_tq) i(vdd_tc) xrx.vrefl xrx.vrefm xrx.vrefh
quit
.endc
.end
