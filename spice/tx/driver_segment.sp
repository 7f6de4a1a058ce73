* driver_segment: one 120 ohm source-series-terminated POD segment
.subckt driver_segment pu_n pd pad vdd vss

* pull-up
* 100 ohm is 5/6 of the segment, so transistor nonlinearity barely moves the levels
Rup pad up {100*rscale}
* 540 fins: 20 ohm at ss with 15 to 35 mV across it (10.9 kohm per fin)
Nmp_up up pu_n vdd vdd pmos_lvt l=20n nfin=540

* pull-down
* same split as the pull-up
Rdn pad dn {100*rscale}
* 380 fins: 20 ohm at ss with 50 to 80 mV across it (7.5 kohm per fin)
Nmn_dn dn pd vss vss nmos_lvt l=20n nfin=380

* wire loads
Cw_up up vss {0.15e-15*wscale}
Cw_dn dn vss {0.15e-15*wscale}
.ends driver_segment
