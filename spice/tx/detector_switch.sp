* detector_switch: pad tap onto the shared detector bus
.subckt detector_switch pad sel bus vdd vss

* select inverter, static
Nmn_sel sel_n sel vss vss nmos_lvt l=20n nfin=1
Nmp_sel sel_n sel vdd vdd pmos_lvt l=20n nfin=1

* transmission gate
* 12 fins: 1.2 kohm worst case at ss over the pad range, 0.25 fF on the pad when off
Nmp_pass pad sel_n bus vdd pmos_lvt l=20n nfin=12
* 12 fins: carries the low pad levels, where the PMOS is weakest
Nmn_pass pad sel bus vss nmos_lvt l=20n nfin=12

* wire loads
Cw_sel_n sel_n vss {0.15e-15*wscale}
.ends detector_switch
