* sr_latch: NOR set-reset latch holding the slicer decision
.subckt sr_latch s r q qb vdd vss

* q = nor(r, qb)
* 6 fins: the stacked pull-up sets the set time, about 40 ps at ss into 3 fF
Nqpr qtop r vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: matches Nqpr
Nqpq q qb qtop vdd pmos_lvt l=20n nfin=6
* 2 fins: pulls q low once r rises
Nqnr q r vss vss nmos_lvt l=20n nfin=2
* 2 fins: holds q low
Nqnq q qb vss vss nmos_lvt l=20n nfin=2

* qb = nor(s, q)
* 6 fins: matches Nqpr
Nbps btop s vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: matches Nqpq
Nbpq qb q btop vdd pmos_lvt l=20n nfin=6
* 2 fins: matches Nqnr
Nbns qb s vss vss nmos_lvt l=20n nfin=2
* 2 fins: matches Nqnq
Nbnq qb q vss vss nmos_lvt l=20n nfin=2

* Wire loads
Cw_qtop qtop vss {0.15e-15*wscale}
Cw_btop btop vss {0.15e-15*wscale}

.ends sr_latch
