* lowpass: three-section RC average of the detector bus

.subckt lowpass in out vdd vss

* first section
* 20 kohm keeps the ripple current through the pad switch near 9 uA. The switch's nonlinear
* on-resistance still moves the bus average by about 1.6 mV at tt, the same for every pattern
* with one rise and one fall a period, so it cancels between a pattern and its complement.
Rfirst in first {20e3*rscale} $ 20 kohm: the pad switch's ripple current, as above
Cfirst first vss {85e-15*cscale} $ 85 fF: 1.7 ns, the largest, so the sections behind it load it little

* second and third sections
* The impedance rises along the ladder so the three poles interact less, which keeps the slowest
* pole at 7.7 ns at ss while the three together take the 2.5 GHz ripple under 0.3 mV at ff. The
* five values after the first resistor were set together for the least settling error at ss with
* the ripple under 0.25 mV at ff and at least 50 fF on the comparator. The kickback is twice what
* 100 fF took, but a pattern and its complement convert through the same decisions near the
* null, so it cancels with the comparator's offset.
Rsecond first second {15e3*rscale} $ 15 kohm: 0.6 ns with the 40 fF behind it
Csecond second vss {40e-15*cscale} $ 40 fF: set with the others, as above
Rthird second out {30e3*rscale} $ 30 kohm: 1.5 ns with the comparator's capacitor
Cthird out vss {50e-15*cscale} $ 50 fF: takes the comparator's kickback, 11 mV peak to peak at tt

* wire loads
Cw_first first vss {0.15e-15*wscale}
Cw_second second vss {0.15e-15*wscale}

.ends lowpass
