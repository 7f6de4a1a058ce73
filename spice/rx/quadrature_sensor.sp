* quadrature_sensor: Q-to-IB and I-to-Q pulses of the sampling clocks, and the comparator's input swap
.subckt quadrature_sensor i q ib qb xa xb fa fb swap inp inn vdd vss

* inverted clocks
* Each pulse starts on one clock's rising edge and ends on the next clock's rising edge, through
* an inverter, so no falling edge of the sampling clocks enters the reading. Every clock carries
* one inverter and one NAND input, real or dummy, to keep the four loads equal.
Npinv_q qn q vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins: 0.23 fF on the sampling clock, 1.4 percent of its load (inverter table)
Nninv_q qn q vss vss nmos_lvt l=20n nfin=2     $ as Npinv_q
Npinv_ib ibn ib vdd vdd pmos_lvt l=20n nfin=2  $ as Npinv_q
Nninv_ib ibn ib vss vss nmos_lvt l=20n nfin=2  $ as Npinv_q
Npinv_i in_dummy i vdd vdd pmos_lvt l=20n nfin=2   $ dummy, as Npinv_q
Nninv_i in_dummy i vss vss nmos_lvt l=20n nfin=2   $ dummy, as Npinv_q
Npinv_qb qbn_dummy qb vdd vdd pmos_lvt l=20n nfin=2 $ dummy, as Npinv_q
Nninv_qb qbn_dummy qb vss vss nmos_lvt l=20n nfin=2 $ dummy, as Npinv_q

* xa = not (q and not ib), low from q rising to ib rising (Q to IB)
* xb is the same gate a quarter period earlier, low from i rising to q rising (I to Q). At exact
* quadrature it is xa shifted by 50 ps, so the two average alike whatever the gates' delays. Both
* average about 3/4 VDD, inside the StrongARM's input range.
Npa1 xa q vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: 3.7 kohm up, 5.4 kohm down the stack at tt into the low-pass's 20 kohm, alike in xb (ron table)
Npa2 xa ibn vdd vdd pmos_lvt l=20n nfin=2      $ as Npa1
Nna1 xa q na1 vss nmos_lvt l=20n nfin=2        $ as Npa1, next to the output since q starts the pulse
Nna2 na1 ibn vss vss nmos_lvt l=20n nfin=2     $ as Npa1

* xb = not (i and not q)
Npb1 xb i vdd vdd pmos_lvt l=20n nfin=2        $ as Npa1
Npb2 xb qn vdd vdd pmos_lvt l=20n nfin=2       $ as Npa1
Nnb1 xb i nb1 vss nmos_lvt l=20n nfin=2        $ as Nna1
Nnb2 nb1 qn vss vss nmos_lvt l=20n nfin=2      $ as Npa1

* NAND input loads for ib and qb, to match i and q
Npd_ib vdd ib vdd vdd pmos_lvt l=20n nfin=2    $ dummy gate, as Npa1
Nnd_ib vss ib vss vss nmos_lvt l=20n nfin=2    $ dummy gate, as Nna1
Npd_qb vdd qb vdd vdd pmos_lvt l=20n nfin=2    $ dummy gate, as Npa1
Nnd_qb vss qb vss vss nmos_lvt l=20n nfin=2    $ dummy gate, as Nna1

* input swap
* The averages sit near 3/4 VDD, where the pass gate's PMOS carries most of the conduction.
Nps swapb swap vdd vdd pmos_lvt l=20n nfin=1  $ static control, minimum size
Nns swapb swap vss vss nmos_lvt l=20n nfin=1  $ as Nps
Nt1n fa swapb inp vss nmos_lvt l=20n nfin=2   $ 2 fins: 2.7 kohm at tt, settles the comparator's 1.2 fF input in about 3 ps (ron table)
Nt1p fa swap inp vdd pmos_lvt l=20n nfin=2    $ as Nt1n
Nt2n fb swapb inn vss nmos_lvt l=20n nfin=2   $ as Nt1n
Nt2p fb swap inn vdd pmos_lvt l=20n nfin=2    $ as Nt1n
Nt3n fa swap inn vss nmos_lvt l=20n nfin=2    $ as Nt1n
Nt3p fa swapb inn vdd pmos_lvt l=20n nfin=2   $ as Nt1n
Nt4n fb swap inp vss nmos_lvt l=20n nfin=2    $ as Nt1n
Nt4p fb swapb inp vdd pmos_lvt l=20n nfin=2   $ as Nt1n

* wire loads
Cw_qn qn vss {0.15e-15*wscale}
Cw_ibn ibn vss {0.15e-15*wscale}
Cw_xa xa vss {0.15e-15*wscale}
Cw_xb xb vss {0.15e-15*wscale}
Cw_swapb swapb vss {0.15e-15*wscale}
.ends quadrature_sensor
