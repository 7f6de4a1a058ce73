* detector_trip: comparator trip points at 0.38 and 0.62 V, 625 MHz

* benches/detector.py writes detector_cells.sp with the model and cell includes
.include detector_cells.sp

Vdd vdd 0 {vdd}

* comparator clock, 625 MHz behind 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 0.8n 12p 12p 788p 1.6n)
Rclock clock_source clk 100
Cw_clk clk 0 {2e-15*wscale}

* comparators and latches
* The reference side ramps 4 mV across 40 cycles, 0.1 mV a decision.
Vlow_in low_in 0 0.38
Vlow_ref low_ref 0 pwl(0 0.378 64n 0.382)
* trims held at the mid code, 64
Xlow low_in low_ref clk vdd 0 0 0 0 0 0 low_outp low_outn vdd 0 strongarm
Xlow_latch low_outp low_outn low_q low_qb vdd 0 sr_latch
Vhigh_in high_in 0 0.62
Vhigh_ref high_ref 0 pwl(0 0.618 64n 0.622)
Xhigh high_in high_ref clk vdd 0 0 0 0 0 0 high_outp high_outn vdd 0 strongarm
Xhigh_latch high_outp high_outn high_q high_qb vdd 0 sr_latch
Cw_low_outp low_outp 0 {1e-15*wscale}
Cw_low_outn low_outn 0 {1e-15*wscale}
Cw_high_outp high_outp 0 {1e-15*wscale}
Cw_high_outn high_outn 0 {1e-15*wscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 64n 0 2p
wrdata detector_trip.txt v(clk) v(low_q) v(high_q) v(low_ref) v(high_ref)
rusage all
.endc

.end
