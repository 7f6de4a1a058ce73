* lowpass: two-section RC average of the detector bus

.subckt lowpass in out vdd vss

* first section
* 20 kohm keeps the ripple current through the pad switch near 9 uA. The switch's nonlinear
* on-resistance still moves the bus average by about 1.6 mV at tt, the same for every pattern
* with one rise and one fall a period, so it cancels between a pattern and its complement.
Rfirst in middle {20e3*rscale}
Cfirst middle vss {100e-15*cscale}

* second section
* 2 ns like the first. The 100 fF takes the comparator's kickback, about 4 mV at each compare.
Rsecond middle out {20e3*rscale}
Csecond out vss {100e-15*cscale}

* wire loads
Cw_middle middle vss {0.15e-15*wscale}

.ends lowpass
