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
* xb is the same circuit a quarter period earlier, low from i rising to q rising (I to Q). At
* exact quadrature it is xa shifted by 50 ps, so the two average alike whatever the gates' delays.
* Both average about 3/4 VDD, inside the StrongARM's input range.
Npa1 ga q vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: NAND into one 2-fin inverter, fanout 1 (inverter table)
Npa2 ga ibn vdd vdd pmos_lvt l=20n nfin=2      $ as Npa1
Nna1 ga q na1 vss nmos_lvt l=20n nfin=2        $ as Npa1, next to the output since q starts the pulse
Nna2 na1 ibn vss vss nmos_lvt l=20n nfin=2     $ as Npa1

* xb = not (i and not q)
Npb1 gb i vdd vdd pmos_lvt l=20n nfin=2        $ as Npa1
Npb2 gb qn vdd vdd pmos_lvt l=20n nfin=2       $ as Npa1
Nnb1 gb i nb1 vss nmos_lvt l=20n nfin=2        $ as Nna1
Nnb2 nb1 qn vss vss nmos_lvt l=20n nfin=2      $ as Npa1

* output buffers
* A NAND's high level into the low-pass depends on whether one or both of its pull-ups conduct,
* and which is when depends on the clocks' falling edges. Two inverters give each output one
* pull-up and one pull-down, so its levels are the same all through the period.
Npa3 ha ga vdd vdd pmos_lvt l=20n nfin=2       $ 2 fins: fanout 2 into the output inverter (inverter table)
Nna3 ha ga vss vss nmos_lvt l=20n nfin=2       $ as Npa3
Npa4 xa ha vdd vdd pmos_lvt l=20n nfin=4       $ 4 fins: 1.8 kohm at tt against the low-pass's 20 kohm, 15 mV below VDD (ron table)
Nna4 xa ha vss vss nmos_lvt l=20n nfin=4       $ 4 fins: as Npa4, 1.4 kohm
Npb3 hb gb vdd vdd pmos_lvt l=20n nfin=2       $ as Npa3
Nnb3 hb gb vss vss nmos_lvt l=20n nfin=2       $ as Npa3
Npb4 xb hb vdd vdd pmos_lvt l=20n nfin=4       $ as Npa4
Nnb4 xb hb vss vss nmos_lvt l=20n nfin=4       $ as Nna4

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
Cw_ga ga vss {0.15e-15*wscale}
Cw_gb gb vss {0.15e-15*wscale}
Cw_ha ha vss {0.15e-15*wscale}
Cw_hb hb vss {0.15e-15*wscale}
Cw_xa xa vss {0.15e-15*wscale}
Cw_xb xb vss {0.15e-15*wscale}
Cw_swapb swapb vss {0.15e-15*wscale}
.ends quadrature_sensor
