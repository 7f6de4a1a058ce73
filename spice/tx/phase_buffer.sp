* phase_buffer: true and complement clocks with matched delay
.subckt phase_buffer in ck ckb vdd vss

* shared first stage
* Both paths start from one regenerated edge. With the pass gate on the delay line's output,
* that output's slow edge reached the ckb driver, and ckb took 14 ps at ss (note *Phase buffer:
* slow ckb edge at ss*).
Nmp_shared shared_n in vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins: the duty trim ahead of it steps 0.222 ps at tt (dutytrim), 0.254 ps at 32 fins
Nmn_shared shared_n in vss vss nmos_lvt l=20n nfin=64 $ 64 fins: matches the PMOS

* split
* The true path goes through an always-on pass gate and the complement path through an
* inverter, so both have two stages from shared_n.
Nmp_pass true_n vss shared_n vdd pmos_lvt l=20n nfin=24 $ 24 fins: 465 ohm at ss (ron table), passes the rising edge
Nmn_pass true_n vdd shared_n vss nmos_lvt l=20n nfin=16 $ 16 fins: 468 ohm at ss (ron table), as the PMOS
Nmp_invert comp_n shared_n vdd vdd pmos_lvt l=20n nfin=30 $ 30 fins: centres the crossing skew between the dcdl and clock_load loads
Nmn_invert comp_n shared_n vss vss nmos_lvt l=20n nfin=30 $ 30 fins: matches the PMOS

* crossing alignment
Nmp_hold_true comp_n true_n vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: pulls the two crossings together
Nmn_hold_true comp_n true_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: pulls the two crossings together
Nmp_hold_comp true_n comp_n vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: pulls the two crossings together
Nmn_hold_comp true_n comp_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: pulls the two crossings together

* output drivers
Nmp_ck ck true_n vdd vdd pmos_lvt l=20n nfin=48 $ 48 fins: 11.1 ps 10 to 90 % into 11 fF at ss (dcdl)
Nmn_ck ck true_n vss vss nmos_lvt l=20n nfin=48 $ 48 fins: same edge falling
Nmp_ckb ckb comp_n vdd vdd pmos_lvt l=20n nfin=48 $ 48 fins: identical to the ck driver
Nmn_ckb ckb comp_n vss vss nmos_lvt l=20n nfin=48 $ 48 fins: identical to the ck driver

* wire loads
Cw_shared_n shared_n vss {0.15e-15*wscale}
Cw_true_n true_n vss {0.15e-15*wscale}
Cw_comp_n comp_n vss {0.15e-15*wscale}
.ends phase_buffer
