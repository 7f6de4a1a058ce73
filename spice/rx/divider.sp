* divider: divide-by-two of the 10 GHz strobe clock into 5 GHz quadrature phases
.subckt divider ck ckb reset i q ib qb vdd vss

* reset inverter
Npr resetb reset vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Nnr resetb reset vss vss nmos_lvt l=20n nfin=1   $ as Npr

* i latch, writes on ck high
Npi1 i ib vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: pull-up of the new high side
Nni1 i ib vss vss nmos_lvt l=20n nfin=1          $ keeper pull-down, 1 fin
Npi2 ib i vdd vdd pmos_lvt l=20n nfin=2          $ as Npi1
Nni2 ib i vss vss nmos_lvt l=20n nfin=1          $ as Nni1
Nwi1 i q ti vss nmos_lvt l=20n nfin=6            $ 6 fins: the three-high stack beats the 2-fin pull-up at ss
Nwi2 ib qb ti vss nmos_lvt l=20n nfin=6          $ as Nwi1
Nci ti ck ei vss nmos_lvt l=20n nfin=10          $ clocked tail, 10 fins so the stack acts like 3
Nei ei resetb vss vss nmos_lvt l=20n nfin=10     $ freezes the latch in reset, same fins as Nci

* q latch, writes on ckb high
Npq1 q qb vdd vdd pmos_lvt l=20n nfin=2          $ as Npi1
Nnq1 q qb vss vss nmos_lvt l=20n nfin=1          $ as Nni1
Npq2 qb q vdd vdd pmos_lvt l=20n nfin=2          $ as Npi1
Nnq2 qb q vss vss nmos_lvt l=20n nfin=1          $ as Nni1
Nwq1 qb i tq vss nmos_lvt l=20n nfin=6           $ as Nwi1
Nwq2 q ib tq vss nmos_lvt l=20n nfin=6           $ as Nwi1
Ncq tq ckb eq1 vss nmos_lvt l=20n nfin=10        $ as Nci
Neq eq1 resetb vss vss nmos_lvt l=20n nfin=10    $ as Nei

* reset state i = q = 0
Nri i reset vss vss nmos_lvt l=20n nfin=2        $ 2 fins: overrides the 2-fin keeper while the tails are off
Nrq q reset vss vss nmos_lvt l=20n nfin=2        $ as Nri
Ndib ib vss vss vss nmos_lvt l=20n nfin=2        $ dummy, gives ib the drain load of Nri
Ndqb qb vss vss vss nmos_lvt l=20n nfin=2        $ dummy, gives qb the drain load of Nrq

* wire loads
* ti and tq each strap 22 fins of source and drain (two 6-fin writers and the 10-fin tail), so
* their wire is taken at 0.5 fF instead of a local net's 0.15 fF. The kit's cards carry no
* junction capacitance, and with only 0.15 fF the first write after reset at ff stopped the lane
* with a time step too small, which 0.24 fF more cleared.
Cw_resetb resetb vss {0.15e-15*wscale}
Cw_ti ti vss {0.5e-15*wscale}
Cw_ei ei vss {0.15e-15*wscale}
Cw_tq tq vss {0.5e-15*wscale}
Cw_eq1 eq1 vss {0.15e-15*wscale}
.ends divider
