* slicer memory: 3 mV decisions right after large decisions of either sign
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The pad source (Vpad, its levels around the slicer's own trip point), the threshold and the
* trim bits come from benches/slicer.py, which writes this file into the run folder.
.include slicer_memory_stimulus.sp

Vdd vdd 0 {vdd}

* clock, 5 GHz behind 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 20p 12p 12p 88p 200p)
Rclock clock_source clk 100
Cw_clk clk 0 {1e-15*wscale}

* pad behind 40 ohm
Rpad pad_source pad 40
Cpad pad 0 150f
Cw_pad pad 0 {1e-15*wscale}

* threshold: the ladder's switch tree and decoupling
Vref ref_source 0 {threshold}
Rref ref_source ref {100e3*rscale}
Cref ref 0 {4e-12*cscale}
Cw_ref ref 0 {1e-15*wscale}

* slicer into its latch
Xslicer pad ref clk t6 t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm
Xlatch outp outn q qb vdd 0 sr_latch
Cw_outp outp 0 {1e-15*wscale}
Cw_outn outn 0 {1e-15*wscale}
Cw_q q 0 {1e-15*wscale+1e-15}
Cw_qb qb 0 {1e-15*wscale+1e-15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk outp outn pad
tran 0.2p 1.63n 0 0.5p
rusage all
wrdata slicer_memory.txt clk outp outn pad
quit
.endc
.end
