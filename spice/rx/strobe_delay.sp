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
Npo1 b1 s15 vdd vdd pmos_lvt l=20n nfin=2    $ keeps the port load off the last switched stage
Nno1 b1 s15 vss vss nmos_lvt l=20n nfin=2    $ as Npo1
Npo2 out b1 vdd vdd pmos_lvt l=20n nfin=4    $ 4 fins: phase buffer input and 1 fF of wire
Nno2 out b1 vss vss nmos_lvt l=20n nfin=4    $ as Npo2

* switched loads
* Every bit above code2 is split into slots of eight units, spread over even and odd stages, so the
* 63-to-64 carry swaps equal loads and rise and fall stay balanced at every code.
Cl0 s0 p0 {0.8e-15*cscale}            $ eight units, code6
Nsw0 p0 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl1 s1 p1 {0.8e-15*cscale}            $ eight units, code5
Nsw1 p1 code5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl2 s2 p2 {0.8e-15*cscale}            $ eight units, code4
Nsw2 p2 code4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl3 s3 p3 {0.8e-15*cscale}            $ eight units, code6
Nsw3 p3 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl4 s4 p4 {0.8e-15*cscale}            $ eight units, code6
Nsw4 p4 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl5 s5 p5 {0.8e-15*cscale}            $ eight units, code3
Nsw5 p5 code3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl6 s6 p6 {0.8e-15*cscale}            $ eight units, code5
Nsw6 p6 code5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl7 s7 p7 {0.8e-15*cscale}            $ eight units, code6
Nsw7 p7 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl8 s8 p8 {0.8e-15*cscale}            $ eight units, code6
Nsw8 p8 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl9 s9 p9 {0.8e-15*cscale}            $ eight units, code5
Nsw9 p9 code5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl10_2 s10 p10_2 {0.4e-15*cscale}      $ 4 units, code2
Nsw10_2 p10_2 code2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Cl10_1 s10 p10_1 {0.2e-15*cscale}      $ 2 units, code1
Nsw10_1 p10_1 code1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Cl10_0 s10 p10_0 {0.1e-15*cscale}      $ 1 unit, code0
Nsw10_0 p10_0 code0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the small loads
Cl11 s11 p11 {0.8e-15*cscale}            $ eight units, code6
Nsw11 p11 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl12 s12 p12 {0.8e-15*cscale}            $ eight units, code6
Nsw12 p12 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl13 s13 p13 {0.8e-15*cscale}            $ eight units, code4
Nsw13 p13 code4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl14 s14 p14 {0.8e-15*cscale}            $ eight units, code5
Nsw14 p14 code5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's
Cl15 s15 p15 {0.8e-15*cscale}            $ eight units, code6
Nsw15 p15 code6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: on-resistance well under the stage's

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
.ends strobe_delay
