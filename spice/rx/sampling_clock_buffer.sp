* sampling_clock_buffer: slicer clock drivers for the four 5 GHz phases
.subckt sampling_clock_buffer i q ib qb out3 out2 out1 out0 vdd vss

* out0 from i
Np0a a0 i vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the divider latch
Nn0a a0 i vss vss nmos_lvt l=20n nfin=2 $ as Np0a
Np0b b0 a0 vdd vdd pmos_lvt l=20n nfin=6 $ fanout 3
Nn0b b0 a0 vss vss nmos_lvt l=20n nfin=6 $ as Np0b
Np0c c0 b0 vdd vdd pmos_lvt l=20n nfin=24 $ fanout 4
Nn0c c0 b0 vss vss nmos_lvt l=20n nfin=24 $ as Np0c
Np0d out0 c0 vdd vdd pmos_lvt l=20n nfin=88 $ 88 fins: 23 fF rising in under 12 ps at ss
Nn0d out0 c0 vss vss nmos_lvt l=20n nfin=72 $ 72 fins: matches the fall time to the rise

* out1 from q
Np1a a1 q vdd vdd pmos_lvt l=20n nfin=2 $ as Np0a
Nn1a a1 q vss vss nmos_lvt l=20n nfin=2 $ as Np0a
Np1b b1 a1 vdd vdd pmos_lvt l=20n nfin=6 $ as Np0b
Nn1b b1 a1 vss vss nmos_lvt l=20n nfin=6 $ as Np0b
Np1c c1 b1 vdd vdd pmos_lvt l=20n nfin=24 $ as Np0c
Nn1c c1 b1 vss vss nmos_lvt l=20n nfin=24 $ as Np0c
Np1d out1 c1 vdd vdd pmos_lvt l=20n nfin=88 $ as Np0d
Nn1d out1 c1 vss vss nmos_lvt l=20n nfin=72 $ as Nn0d

* out2 from ib
Np2a a2 ib vdd vdd pmos_lvt l=20n nfin=2 $ as Np0a
Nn2a a2 ib vss vss nmos_lvt l=20n nfin=2 $ as Np0a
Np2b b2 a2 vdd vdd pmos_lvt l=20n nfin=6 $ as Np0b
Nn2b b2 a2 vss vss nmos_lvt l=20n nfin=6 $ as Np0b
Np2c c2 b2 vdd vdd pmos_lvt l=20n nfin=24 $ as Np0c
Nn2c c2 b2 vss vss nmos_lvt l=20n nfin=24 $ as Np0c
Np2d out2 c2 vdd vdd pmos_lvt l=20n nfin=88 $ as Np0d
Nn2d out2 c2 vss vss nmos_lvt l=20n nfin=72 $ as Nn0d

* out3 from qb
Np3a a3 qb vdd vdd pmos_lvt l=20n nfin=2 $ as Np0a
Nn3a a3 qb vss vss nmos_lvt l=20n nfin=2 $ as Np0a
Np3b b3 a3 vdd vdd pmos_lvt l=20n nfin=6 $ as Np0b
Nn3b b3 a3 vss vss nmos_lvt l=20n nfin=6 $ as Np0b
Np3c c3 b3 vdd vdd pmos_lvt l=20n nfin=24 $ as Np0c
Nn3c c3 b3 vss vss nmos_lvt l=20n nfin=24 $ as Np0c
Np3d out3 c3 vdd vdd pmos_lvt l=20n nfin=88 $ as Np0d
Nn3d out3 c3 vss vss nmos_lvt l=20n nfin=72 $ as Nn0d

* wire loads
Cw_a0 a0 vss {0.15e-15*wscale}
Cw_b0 b0 vss {0.15e-15*wscale}
Cw_c0 c0 vss {0.15e-15*wscale}
Cw_a1 a1 vss {0.15e-15*wscale}
Cw_b1 b1 vss {0.15e-15*wscale}
Cw_c1 c1 vss {0.15e-15*wscale}
Cw_a2 a2 vss {0.15e-15*wscale}
Cw_b2 b2 vss {0.15e-15*wscale}
Cw_c2 c2 vss {0.15e-15*wscale}
Cw_a3 a3 vss {0.15e-15*wscale}
Cw_b3 b3 vss {0.15e-15*wscale}
Cw_c3 c3 vss {0.15e-15*wscale}
.ends sampling_clock_buffer
