* lowpass_kick: comparator kickback on the low-pass output, against the earlier two sections

* Run by hand with ngspice from a detector bench run folder, whose detector_cells.sp and
* .spiceinit it takes. The comparator decides the same way every cycle, so the average just
* before a clock edge (before_*) carries the kick the previous decision left.
.include detector_cells.sp

* the two 20 kohm and 100 fF sections the low-pass had before
.subckt lowpass_two_section in out vdd vss
Rfirst in middle {20e3*rscale}
Cfirst middle vss {100e-15*cscale}
Rsecond middle out {20e3*rscale}
Csecond out vss {100e-15*cscale}
Cw_middle middle vss {0.15e-15*wscale}
.ends lowpass_two_section

Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0.8n 12p 12p 788p 1.6n)
Rclock clock_source clk 100
Cw_clk clk 0 {2e-15*wscale}
Vselect select 0 {vdd}
Vpad pad_source 0 0.525
Rpad pad_source pad 40
Cpad pad 0 150f
* pad at mid-range at tt, reference 10 mV above it
Vref ref_source 0 0.535
Rref ref_source reference 500
Cref reference 0 5f

* low-pass as built
Xswitch_built pad select bus_built vdd 0 detector_switch
Cbus_built bus_built 0 12f
Xlowpass_built bus_built average_built vdd 0 lowpass
Cw_built average_built 0 1f
Xcomparator_built average_built reference clk vdd 0 0 0 0 0 0 outp_built outn_built vdd 0 strongarm
Xlatch_built outp_built outn_built q_built qb_built vdd 0 sr_latch

* two sections
Xswitch_two pad select bus_two vdd 0 detector_switch
Cbus_two bus_two 0 12f
Xlowpass_two bus_two average_two vdd 0 lowpass_two_section
Cw_two average_two 0 1f
Xcomparator_two average_two reference clk vdd 0 0 0 0 0 0 outp_two outn_two vdd 0 strongarm
Xlatch_two outp_two outn_two q_two qb_two vdd 0 sr_latch

.control
set num_threads=1
tran 1p 12n 0 2p
meas tran kick_built pp v(average_built) from=8n to=11.2n
meas tran kick_two pp v(average_two) from=8n to=11.2n
meas tran mean_built avg v(average_built) from=8n to=11.2n
meas tran mean_two avg v(average_two) from=8n to=11.2n
meas tran before_built find v(average_built) at=10.398n
meas tran before_two find v(average_two) at=10.398n
meas tran decisions_built pp v(q_built) from=8n to=11.2n
meas tran decisions_two pp v(q_two) from=8n to=11.2n
.endc
.end
