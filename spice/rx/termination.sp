* termination: switched 40 ohm POD termination to vdd
.subckt termination pad en vdd vss

* enable inverter
* 64 fins hold the switch gate low. The switch channel couples about 17 mV of every pad
* step onto it, and a small driver let that recover over 150 ps and bent the settled levels.
Nmn_en en_n en vss vss nmos_lvt l=20n nfin=64
* static, only turns the switch off
Nmp_en en_n en vdd vdd pmos_lvt l=20n nfin=4

* 33.3 ohm is 5/6 of the termination
Rterm pad term {33.3*rscale}
* 1800 fins: 6.2 ohm at ss with 45 mV across it (11.3 kohm per fin), kept behind the resistor so its drain stays off the pad
Nmp_switch term en_n vdd vdd pmos_lvt l=20n nfin=1800

* wire loads
Cw_en_n en_n vss {0.15e-15*wscale}
Cw_term term vss {0.15e-15*wscale}
.ends termination
