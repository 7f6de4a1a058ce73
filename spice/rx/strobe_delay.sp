* strobe_delay: 7-bit switched-load delay line for the forwarded clock
.subckt strobe_delay in out code6 code5 code4 code3 code2 code1 code0 vdd vss

* sixteen loaded inverters
Np0 s0 in vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: 7.5 ps/fF at ss (inverter delay run)
Nn0 s0 in vss vss nmos_lvt l=20n nfin=2      $ as Np0
Np1 s1 s0 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn1 s1 s0 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np4 s4 s3 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn4 s4 s3 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np5 s5 s4 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn5 s5 s4 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np6 s6 s5 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn6 s6 s5 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np7 s7 s6 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn7 s7 s6 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np8 s8 s7 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn8 s8 s7 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np9 s9 s8 vdd vdd pmos_lvt l=20n nfin=2     $ as Np0
Nn9 s9 s8 vss vss nmos_lvt l=20n nfin=2     $ as Np0
Np10 s10 s9 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn10 s10 s9 vss vss nmos_lvt l=20n nfin=2    $ as Np0
Np11 s11 s10 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn11 s11 s10 vss vss nmos_lvt l=20n nfin=2    $ as Np0
Np12 s12 s11 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn12 s12 s11 vss vss nmos_lvt l=20n nfin=2    $ as Np0
Np13 s13 s12 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn13 s13 s12 vss vss nmos_lvt l=20n nfin=2    $ as Np0
Np14 s14 s13 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn14 s14 s13 vss vss nmos_lvt l=20n nfin=2    $ as Np0
Np15 s15 s14 vdd vdd pmos_lvt l=20n nfin=2    $ as Np0
Nn15 s15 s14 vss vss nmos_lvt l=20n nfin=2    $ as Np0

* output buffer
Npo1 b1 s15 vdd vdd pmos_lvt l=20n nfin=3    $ 3 fins: fan-out of 4 into the output stage, light on the last switched stage
Nno1 b1 s15 vss vss nmos_lvt l=20n nfin=3    $ as Npo1
Npo2 out b1 vdd vdd pmos_lvt l=20n nfin=12   $ 12 fins: the phase buffer's 56 input fins and pass gate, as the delay line drives them
Nno2 out b1 vss vss nmos_lvt l=20n nfin=12   $ as Npo2

* code filters
* Each code line reaches its switches through a 400 ps RC. A carry then turns loads on and off over
* several clock periods, and the NMOS threshold makes the new loads connect before the old ones
* leave, so the delay only grows in between and a floating plate discharges without a step.
Rg6 code6 gate6 {200e3*rscale}   $ 200 kohm with 2 fF, slow against the 100 ps clock
Cg6 gate6 vss {2e-15*cscale}      $ with the switch gates, sets the 400 ps filter
Rg5 code5 gate5 {200e3*rscale}   $ as Rg6
Cg5 gate5 vss {2e-15*cscale}      $ as Cg6
Rg4 code4 gate4 {200e3*rscale}   $ as Rg6
Cg4 gate4 vss {2e-15*cscale}      $ as Cg6
Rg3 code3 gate3 {200e3*rscale}   $ as Rg6
Cg3 gate3 vss {2e-15*cscale}      $ as Cg6
Rg2 code2 gate2 {200e3*rscale}   $ as Rg6
Cg2 gate2 vss {2e-15*cscale}      $ as Cg6
Rg1 code1 gate1 {200e3*rscale}   $ as Rg6
Cg1 gate1 vss {2e-15*cscale}      $ as Cg6
Rg0 code0 gate0 {200e3*rscale}   $ as Rg6
Cg0 gate0 vss {2e-15*cscale}      $ as Cg6

* switched loads
* Every bit above code2 is split into slots of eight units, spread over even and odd stages, so the
* 63-to-64 carry swaps equal loads and rise and fall stay balanced at every code.
Cl0 s0 p0 {1.08e-15*cscale}            $ eight units, code6
Nsw0 p0 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb0 p0 vss {1e6*rscale} $ bleeder: defines an open plate, 1.3 ns against the 100 ps period
Cl1 s1 p1 {1.08e-15*cscale}            $ eight units, code5
Nsw1 p1 gate5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb1 p1 vss {1e6*rscale} $ as Rb0
Cl2 s2 p2 {1.08e-15*cscale}            $ eight units, code4
Nsw2 p2 gate4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb2 p2 vss {1e6*rscale} $ as Rb0
Cl3 s3 p3 {1.08e-15*cscale}            $ eight units, code6
Nsw3 p3 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb3 p3 vss {1e6*rscale} $ as Rb0
Cl4 s4 p4 {1.08e-15*cscale}            $ eight units, code6
Nsw4 p4 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb4 p4 vss {1e6*rscale} $ as Rb0
Cl5 s5 p5 {1.08e-15*cscale}            $ eight units, code3
Nsw5 p5 gate3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb5 p5 vss {1e6*rscale} $ as Rb0
Cl6 s6 p6 {1.08e-15*cscale}            $ eight units, code5
Nsw6 p6 gate5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb6 p6 vss {1e6*rscale} $ as Rb0
Cl7 s7 p7 {1.08e-15*cscale}            $ eight units, code6
Nsw7 p7 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb7 p7 vss {1e6*rscale} $ as Rb0
Cl8 s8 p8 {1.08e-15*cscale}            $ eight units, code6
Nsw8 p8 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb8 p8 vss {1e6*rscale} $ as Rb0
Cl9 s9 p9 {1.08e-15*cscale}            $ eight units, code5
Nsw9 p9 gate5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb9 p9 vss {1e6*rscale} $ as Rb0
Cl10_2 s10 p10_2 {0.54e-15*cscale}      $ 4 units, code2
Nsw10_2 p10_2 gate2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Rb10_2 p10_2 vss {1e6*rscale} $ as Rb0
Cl10_1 s10 p10_1 {0.27e-15*cscale}      $ 2 units, code1
Nsw10_1 p10_1 gate1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Rb10_1 p10_1 vss {1e6*rscale} $ as Rb0
Cl10_0 s10 p10_0 {0.135e-15*cscale}      $ 1 unit, code0
Nsw10_0 p10_0 gate0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Rb10_0 p10_0 vss {1e6*rscale} $ as Rb0
Cl11 s11 p11 {1.08e-15*cscale}            $ eight units, code6
Nsw11 p11 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb11 p11 vss {1e6*rscale} $ as Rb0
Cl12 s12 p12 {1.08e-15*cscale}            $ eight units, code6
Nsw12 p12 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb12 p12 vss {1e6*rscale} $ as Rb0
Cl13 s13 p13 {1.08e-15*cscale}            $ eight units, code4
Nsw13 p13 gate4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb13 p13 vss {1e6*rscale} $ as Rb0
Cl14 s14 p14 {1.08e-15*cscale}            $ eight units, code5
Nsw14 p14 gate5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb14 p14 vss {1e6*rscale} $ as Rb0
Cl15 s15 p15 {1.08e-15*cscale}            $ eight units, code6
Nsw15 p15 gate6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Rb15 p15 vss {1e6*rscale} $ as Rb0

* wire loads
Cw_s0 s0 vss {0.15e-15*wscale}
Cw_s1 s1 vss {0.15e-15*wscale}
Cw_s2 s2 vss {0.15e-15*wscale}
Cw_s3 s3 vss {0.15e-15*wscale}
Cw_s4 s4 vss {0.15e-15*wscale}
Cw_s5 s5 vss {0.15e-15*wscale}
Cw_s6 s6 vss {0.15e-15*wscale}
Cw_s7 s7 vss {0.15e-15*wscale}
Cw_s8 s8 vss {0.15e-15*wscale}
Cw_s9 s9 vss {0.15e-15*wscale}
Cw_s10 s10 vss {0.15e-15*wscale}
Cw_s11 s11 vss {0.15e-15*wscale}
Cw_s12 s12 vss {0.15e-15*wscale}
Cw_s13 s13 vss {0.15e-15*wscale}
Cw_s14 s14 vss {0.15e-15*wscale}
Cw_s15 s15 vss {0.15e-15*wscale}
Cw_b1 b1 vss {0.15e-15*wscale}
Cw_p0 p0 vss {0.15e-15*wscale}
Cw_p1 p1 vss {0.15e-15*wscale}
Cw_p2 p2 vss {0.15e-15*wscale}
Cw_p3 p3 vss {0.15e-15*wscale}
Cw_p4 p4 vss {0.15e-15*wscale}
Cw_p5 p5 vss {0.15e-15*wscale}
Cw_p6 p6 vss {0.15e-15*wscale}
Cw_p7 p7 vss {0.15e-15*wscale}
Cw_p8 p8 vss {0.15e-15*wscale}
Cw_p9 p9 vss {0.15e-15*wscale}
Cw_p10_2 p10_2 vss {0.15e-15*wscale}
Cw_p10_1 p10_1 vss {0.15e-15*wscale}
Cw_p10_0 p10_0 vss {0.15e-15*wscale}
Cw_p11 p11 vss {0.15e-15*wscale}
Cw_p12 p12 vss {0.15e-15*wscale}
Cw_p13 p13 vss {0.15e-15*wscale}
Cw_p14 p14 vss {0.15e-15*wscale}
Cw_p15 p15 vss {0.15e-15*wscale}
Cw_gate6 gate6 vss {0.15e-15*wscale}
Cw_gate5 gate5 vss {0.15e-15*wscale}
Cw_gate4 gate4 vss {0.15e-15*wscale}
Cw_gate3 gate3 vss {0.15e-15*wscale}
Cw_gate2 gate2 vss {0.15e-15*wscale}
Cw_gate1 gate1 vss {0.15e-15*wscale}
Cw_gate0 gate0 vss {0.15e-15*wscale}
.ends strobe_delay
