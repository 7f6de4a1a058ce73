* lowpass: two-section RC average of the detector bus

.subckt lowpass in out vdd vss

* first section
* 20 kohm keeps the ripple current through the pad switch near 9 uA, so its nonlinear
* on-resistance moves the bus average by well under a millivolt.
Rfirst in middle {20e3*rscale}
Cfirst middle vss {100e-15*cscale}

* second section
* 2 ns like the first. The 100 fF holds the comparator's kickback to about a millivolt.
Rsecond middle out {20e3*rscale}
Csecond out vss {100e-15*cscale}

* wire loads
Cw_middle middle vss {0.15e-15*wscale}

.ends lowpass
