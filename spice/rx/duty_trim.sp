* duty_trim: 10 GHz receive clock stage whose code moves strength from its pull-up to its pull-down
.subckt duty_trim in out code5 code4 code3 code2 code1 code0 vdd vss

* trim stage
* Each supply node is fed by a fixed resistor and six switched legs. A raised code bit turns its
* pull-down leg on and its pull-up leg off, so the stage's rise slows as its fall speeds up and
* the clock's high time grows. Leg k is 2^k copies of the smallest leg (resistor and switch
* scaled together), so every leg sees the same operating point and the weights stay binary at
* every corner. Each switch is about a hundredth of its resistor, so the step follows the
* resistors and hardly the switches' process.
Np_in mid in up vdd pmos_lvt l=20n nfin=4       $ 4 fins: 0.41 fF of gate for the strobe line's 16-fin output (inverter table, ss)
Nn_in mid in down vss nmos_lvt l=20n nfin=4     $ as Np_in

* pull-up, a leg on while its bit is low
Rup_base vdd up {4750*rscale}                   $ 4750 ohm: twice the legs' full conductance, so the steps stay within 15 % of each other
Rup0 pu0 up {600e3*rscale}                      $ 600 kohm: about 0.22 ps a step at ff with resistors +20 % (duty trim sweep)
Rup1 pu1 up {300e3*rscale}                      $ half Rup0
Rup2 pu2 up {150e3*rscale}                      $ half Rup1
Rup3 pu3 up {75e3*rscale}                       $ half Rup2
Rup4 pu4 up {37.5e3*rscale}                     $ half Rup3
Rup5 pu5 up {18.75e3*rscale}                    $ half Rup4
Np_leg0 pu0 code0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: 7.4 kohm at tt, an eightieth of Rup0 (ron table)
Np_leg1 pu1 code1 vdd vdd pmos_lvt l=20n nfin=2 $ twice Np_leg0
Np_leg2 pu2 code2 vdd vdd pmos_lvt l=20n nfin=4 $ twice Np_leg1
Np_leg3 pu3 code3 vdd vdd pmos_lvt l=20n nfin=8 $ twice Np_leg2
Np_leg4 pu4 code4 vdd vdd pmos_lvt l=20n nfin=16 $ twice Np_leg3
Np_leg5 pu5 code5 vdd vdd pmos_lvt l=20n nfin=32 $ twice Np_leg4

* pull-down, a leg on while its bit is high
Rdn_base vss down {4750*rscale}                 $ as Rup_base
Rdn0 pd0 down {600e3*rscale}                    $ as Rup0
Rdn1 pd1 down {300e3*rscale}                    $ as Rup1
Rdn2 pd2 down {150e3*rscale}                    $ as Rup2
Rdn3 pd3 down {75e3*rscale}                     $ as Rup3
Rdn4 pd4 down {37.5e3*rscale}                   $ as Rup4
Rdn5 pd5 down {18.75e3*rscale}                  $ as Rup5
Nn_leg0 pd0 code0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: 5.4 kohm at tt, a hundredth of Rdn0 (ron table)
Nn_leg1 pd1 code1 vss vss nmos_lvt l=20n nfin=2 $ twice Nn_leg0
Nn_leg2 pd2 code2 vss vss nmos_lvt l=20n nfin=4 $ twice Nn_leg1
Nn_leg3 pd3 code3 vss vss nmos_lvt l=20n nfin=8 $ twice Nn_leg2
Nn_leg4 pd4 code4 vss vss nmos_lvt l=20n nfin=16 $ twice Nn_leg3
Nn_leg5 pd5 code5 vss vss nmos_lvt l=20n nfin=32 $ twice Nn_leg4

* output driver
Np_out out mid vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: the phase buffer's 56 input fins and pass gate, as the strobe line's output
Nn_out out mid vss vss nmos_lvt l=20n nfin=16   $ as Np_out

* wire loads
Cw_mid mid vss {0.15e-15*wscale}
Cw_up up vss {0.15e-15*wscale}
Cw_down down vss {0.15e-15*wscale}
.ends duty_trim
