* phase_buffer: true and complement clocks with matched delay
.subckt phase_buffer in ck ckb vdd vss

* first stage
* The complement path starts with an always-on pass gate in place of an inverter, so both paths
* have two stages. Its NMOS is smaller than its PMOS because it passes the falling edge faster.
Nmp_invert true_n in vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: fan-out of 3 into the 48-fin driver
Nmn_invert true_n in vss vss nmos_lvt l=20n nfin=16 $ 16 fins: matches the PMOS
Nmp_pass comp_n vss in vdd pmos_lvt l=20n nfin=14 $ 14 fins: ck rise to ckb fall within 0.5 ps at tt, ss, ff
Nmn_pass comp_n vdd in vss nmos_lvt l=20n nfin=10 $ 10 fins: ck fall to ckb rise within 0.5 ps at tt, ss, ff

* crossing alignment
Nmp_hold_true comp_n true_n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: pulls the two first-stage crossings together
Nmn_hold_true comp_n true_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: pulls the two first-stage crossings together
Nmp_hold_comp true_n comp_n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: pulls the two first-stage crossings together
Nmn_hold_comp true_n comp_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: pulls the two first-stage crossings together

* output drivers
Nmp_ck ck true_n vdd vdd pmos_lvt l=20n nfin=48 $ 48 fins: 10.9 ps 10 to 90 % into 11 fF at ss
Nmn_ck ck true_n vss vss nmos_lvt l=20n nfin=48 $ 48 fins: same edge falling
Nmp_ckb ckb comp_n vdd vdd pmos_lvt l=20n nfin=48 $ 48 fins: identical to the ck driver
Nmn_ckb ckb comp_n vss vss nmos_lvt l=20n nfin=48 $ 48 fins: identical to the ck driver

* wire loads
Cw_true_n true_n vss {0.15e-15*wscale}
Cw_comp_n comp_n vss {0.15e-15*wscale}
.ends phase_buffer
