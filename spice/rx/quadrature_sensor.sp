* quadrature_sensor: I XOR Q and I XOR QB of the sampling clocks, and the comparator's input swap
.subckt quadrature_sensor i q ib qb xa xb fa fb swap inp inn vdd vss

* xa = i xor q
* xb is the same gate with every input moved a quarter period on (i to q, q to ib, ib to qb,
* qb to i), so at exact quadrature it is xa delayed by 50 ps and the two average alike whatever
* each stack's delays. Each edge of both is set by the device next to the output.
Npa1 xa ib pa1 vdd pmos_lvt l=20n nfin=2      $ 2 fins: a stack of two drives the 20 kohm low-pass like one 1-fin device (inverter table)
Npa2 pa1 q vdd vdd pmos_lvt l=20n nfin=2      $ as Npa1
Npa3 xa i pa2 vdd pmos_lvt l=20n nfin=2       $ as Npa1
Npa4 pa2 qb vdd vdd pmos_lvt l=20n nfin=2     $ as Npa1
Nna1 xa q na1 vss nmos_lvt l=20n nfin=2       $ as Npa1
Nna2 na1 i vss vss nmos_lvt l=20n nfin=2      $ as Npa1
Nna3 xa qb na2 vss nmos_lvt l=20n nfin=2      $ as Npa1
Nna4 na2 ib vss vss nmos_lvt l=20n nfin=2     $ as Npa1

* xb = i xor qb
Npb1 xb qb pb1 vdd pmos_lvt l=20n nfin=2      $ as Npa1
Npb2 pb1 ib vdd vdd pmos_lvt l=20n nfin=2     $ as Npa1
Npb3 xb q pb2 vdd pmos_lvt l=20n nfin=2       $ as Npa1
Npb4 pb2 i vdd vdd pmos_lvt l=20n nfin=2      $ as Npa1
Nnb1 xb ib nb1 vss nmos_lvt l=20n nfin=2      $ as Npa1
Nnb2 nb1 q vss vss nmos_lvt l=20n nfin=2      $ as Npa1
Nnb3 xb i nb2 vss nmos_lvt l=20n nfin=2       $ as Npa1
Nnb4 nb2 qb vss vss nmos_lvt l=20n nfin=2     $ as Npa1

* input swap
* The averages sit near VDD/2, where a pass gate's two devices share the conduction.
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
Cw_xa xa vss {0.15e-15*wscale}
Cw_xb xb vss {0.15e-15*wscale}
Cw_swapb swapb vss {0.15e-15*wscale}
.ends quadrature_sensor
