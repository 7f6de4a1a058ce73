* delay_line: 6-bit switched-load delay line with 3-bit range trim
.subckt delay_line in out code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 vdd vss

* input buffer
Nmp_in buffered in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 0.23 fF clock input at tt (dcdl)
Nmn_in buffered in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the PMOS

* loaded stages
* Both loaded nodes carry an equal bank, one rising while the other falls, so both clock edges
* move by the same code step and every bit sees the same mix of the two drivers.
Nmp_first slow_a buffered head vdd pmos_lvt l=20n nfin=48 $ 48 fins: 153 ohm (ron table) leaves the trim 0 range at 28.3 ps at ss (dcdl)
Nmn_first slow_a buffered foot vss nmos_lvt l=20n nfin=48 $ 48 fins: same drive as the PMOS
Nmp_second slow_b slow_a head vdd pmos_lvt l=20n nfin=48 $ 48 fins: identical to the first stage
Nmn_second slow_b slow_a foot vss nmos_lvt l=20n nfin=48 $ 48 fins: identical to the first stage

* output stage
Nmp_out out slow_b vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: drives the 56 input fins of the phase buffer
Nmn_out out slow_b vss vss nmos_lvt l=20n nfin=12 $ 12 fins: matches the PMOS

* range trim
* The trim sets the series resistance that both loaded stages share, and with it the delay of
* one unit load. Trim 0 is the fastest, and a set bit turns its devices off. Three sections in
* series each carry one bit, so each bit adds resistance instead of removing conductance. Trim2
* also thins the sections of trim0 and trim1, which makes their steps grow with trim2 and keeps
* neighbouring trims about 1.13 apart over the whole ladder.
Nmp_keep1 head_outer vss vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: 368 ohm (ron table) sets the trim1 step
Nmp_trim1 head_outer trim1 vdd vdd pmos_lvt l=20n nfin=50 $ 50 fins: trim 2 is 1.14 times trim 1 at tt (dcdl)
Nmp_trim2_1 head_outer trim2 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: trim 6 is 1.13 times trim 5 at tt (dcdl)
Nmp_keep0 head_middle vss head_outer vdd pmos_lvt l=20n nfin=34 $ 34 fins: 217 ohm (ron table) sets the trim0 step
Nmp_trim0 head_middle trim0 head_outer vdd pmos_lvt l=20n nfin=38 $ 38 fins: trim 1 is 1.13 times trim 0 at tt (dcdl)
Nmp_trim2_0 head_middle trim2 head_outer vdd pmos_lvt l=20n nfin=12 $ 12 fins: trim 5 is 1.13 times trim 4 at tt (dcdl)
Nmp_keep2 head vss head_middle vdd pmos_lvt l=20n nfin=21 $ 21 fins: 351 ohm (ron table) sets the trim2 step
Nmp_trim2 head trim2 head_middle vdd pmos_lvt l=20n nfin=76 $ 76 fins: trim 4 is 1.11 times trim 3 at tt (dcdl)
Nmn_keep1 foot_outer vdd vss vss nmos_lvt l=20n nfin=20 $ 20 fins: mirrors the head
Nmn_trim1 foot_outer trim1_n vss vss nmos_lvt l=20n nfin=50 $ 50 fins: mirrors the head
Nmn_trim2_1 foot_outer trim2_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: mirrors the head
Nmn_keep0 foot_middle vdd foot_outer vss nmos_lvt l=20n nfin=34 $ 34 fins: mirrors the head
Nmn_trim0 foot_middle trim0_n foot_outer vss nmos_lvt l=20n nfin=38 $ 38 fins: mirrors the head
Nmn_trim2_0 foot_middle trim2_n foot_outer vss nmos_lvt l=20n nfin=12 $ 12 fins: mirrors the head
Nmn_keep2 foot vdd foot_middle vss nmos_lvt l=20n nfin=21 $ 21 fins: mirrors the head
Nmn_trim2 foot trim2_n foot_middle vss nmos_lvt l=20n nfin=76 $ 76 fins: mirrors the head
Nmp_invert0 trim0_n trim0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static level
Nmn_invert0 trim0_n trim0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static level
Nmp_invert1 trim1_n trim1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static level
Nmn_invert1 trim1_n trim1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static level
Nmp_invert2 trim2_n trim2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static level
Nmn_invert2 trim2_n trim2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static level

* switched loads
* Each capacitor is drawn 0.15 fF short of its binary value, so the drawn part plus the node's
* nominal wire is binary. Otherwise the 31 to 32 step would be off by about 0.12 fF, half a unit,
* at ss and ff. The cut is the nominal wire, not wscale, so a doubled wire shows as a step error
* and no capacitor goes negative.
* Switch fins follow the weight, so every bit has the same switch time constant
* (1 fin is 5.4 kohm at tt against 0.23 fF).
* An unselected load floats, held only by its switch's leakage, so a deck must give these nodes an
* initial condition or start from uic.

* bank on slow_a
Nsw_a0 slow_a code0 load_a0 vss nmos_lvt l=20n nfin=1 $ 1 fin: weight 1
C_a0 load_a0 vss {1*0.23e-15*cscale-0.15e-15}
Nsw_a1 slow_a code1 load_a1 vss nmos_lvt l=20n nfin=2 $ 2 fins: weight 2
C_a1 load_a1 vss {2*0.23e-15*cscale-0.15e-15}
Nsw_a2 slow_a code2 load_a2 vss nmos_lvt l=20n nfin=4 $ 4 fins: weight 4
C_a2 load_a2 vss {4*0.23e-15*cscale-0.15e-15}
Nsw_a3 slow_a code3 load_a3 vss nmos_lvt l=20n nfin=8 $ 8 fins: weight 8
C_a3 load_a3 vss {8*0.23e-15*cscale-0.15e-15}
Nsw_a4 slow_a code4 load_a4 vss nmos_lvt l=20n nfin=16 $ 16 fins: weight 16
C_a4 load_a4 vss {16*0.23e-15*cscale-0.15e-15}
Nsw_a5 slow_a code5 load_a5 vss nmos_lvt l=20n nfin=32 $ 32 fins: weight 32
C_a5 load_a5 vss {32*0.23e-15*cscale-0.15e-15}

* bank on slow_b
Nsw_b0 slow_b code0 load_b0 vss nmos_lvt l=20n nfin=1 $ 1 fin: weight 1
C_b0 load_b0 vss {1*0.23e-15*cscale-0.15e-15}
Nsw_b1 slow_b code1 load_b1 vss nmos_lvt l=20n nfin=2 $ 2 fins: weight 2
C_b1 load_b1 vss {2*0.23e-15*cscale-0.15e-15}
Nsw_b2 slow_b code2 load_b2 vss nmos_lvt l=20n nfin=4 $ 4 fins: weight 4
C_b2 load_b2 vss {4*0.23e-15*cscale-0.15e-15}
Nsw_b3 slow_b code3 load_b3 vss nmos_lvt l=20n nfin=8 $ 8 fins: weight 8
C_b3 load_b3 vss {8*0.23e-15*cscale-0.15e-15}
Nsw_b4 slow_b code4 load_b4 vss nmos_lvt l=20n nfin=16 $ 16 fins: weight 16
C_b4 load_b4 vss {16*0.23e-15*cscale-0.15e-15}
Nsw_b5 slow_b code5 load_b5 vss nmos_lvt l=20n nfin=32 $ 32 fins: weight 32
C_b5 load_b5 vss {32*0.23e-15*cscale-0.15e-15}

* wire loads
Cw_buffered buffered vss {0.15e-15*wscale}
Cw_slow_a slow_a vss {0.15e-15*wscale}
Cw_slow_b slow_b vss {0.15e-15*wscale}
Cw_head head vss {0.15e-15*wscale}
Cw_foot foot vss {0.15e-15*wscale}
Cw_trim0_n trim0_n vss {0.15e-15*wscale}
Cw_trim1_n trim1_n vss {0.15e-15*wscale}
Cw_trim2_n trim2_n vss {0.15e-15*wscale}
Cw_head_outer head_outer vss {0.15e-15*wscale}
Cw_head_middle head_middle vss {0.15e-15*wscale}
Cw_foot_outer foot_outer vss {0.15e-15*wscale}
Cw_foot_middle foot_middle vss {0.15e-15*wscale}
Cw_load_a0 load_a0 vss {0.15e-15*wscale}
Cw_load_a1 load_a1 vss {0.15e-15*wscale}
Cw_load_a2 load_a2 vss {0.15e-15*wscale}
Cw_load_a3 load_a3 vss {0.15e-15*wscale}
Cw_load_a4 load_a4 vss {0.15e-15*wscale}
Cw_load_a5 load_a5 vss {0.15e-15*wscale}
Cw_load_b0 load_b0 vss {0.15e-15*wscale}
Cw_load_b1 load_b1 vss {0.15e-15*wscale}
Cw_load_b2 load_b2 vss {0.15e-15*wscale}
Cw_load_b3 load_b3 vss {0.15e-15*wscale}
Cw_load_b4 load_b4 vss {0.15e-15*wscale}
Cw_load_b5 load_b5 vss {0.15e-15*wscale}
.ends delay_line
