* duty_trim: 10 GHz receive clock stage whose code moves strength from its pull-down to its pull-up
.subckt duty_trim in out code5 code4 code3 code2 code1 code0 vdd vss

* trim stage
* Each supply path is a chain of six binary resistors, each with a bypass switch. A raised code
* bit puts its resistor into the pull-up and takes it out of the pull-down, so the stage's rise
* slows as its fall speeds up and the clock's high time grows by about 0.21 ps a step at ss.
Np_in mid in up vdd pmos_lvt l=20n nfin=4     $ 4 fins: 0.41 fF of gate for the strobe line's 16-fin output (inverter table, ss)
Nn_in mid in down vss nmos_lvt l=20n nfin=4   $ as Np_in

* pull-up chain, a resistor bypassed while its bit is low
* Each bypass switch is sized to about its own resistor's value, so a bit moves about half its
* resistor and the weights stay binary at every corner. The upper two switches carry a fin more
* and their resistors are trimmed, since their larger drop raises their on-resistance.
Rup0 vdd u1 {52*rscale}                         $ 52 ohm: about 0.21 ps of high time a step at ss with Rdn0
Rup1 u1 u2 {104*rscale}                         $ twice Rup0
Rup2 u2 u3 {208*rscale}                         $ twice Rup1
Rup3 u3 u4 {416*rscale}                         $ twice Rup2
Rup4 u4 u5 {811*rscale}                         $ 811 ohm: bit 4 within 0.01 ps of 16 steps at ss (duty trim sweep)
Rup5 u5 up {1615*rscale}                        $ 1615 ohm: 31 to 32 under 0.25 ps at ss and ff (duty trim sweep)
Np_by0 vdd code0 u1 vdd pmos_lvt l=20n nfin=128 $ 128 fins: 58 ohm at tt, about Rup0 (ron table)
Np_by1 u1 code1 u2 vdd pmos_lvt l=20n nfin=64   $ half of Np_by0 for twice the resistor
Np_by2 u2 code2 u3 vdd pmos_lvt l=20n nfin=32   $ half of Np_by1
Np_by3 u3 code3 u4 vdd pmos_lvt l=20n nfin=16   $ half of Np_by2
Np_by4 u4 code4 u5 vdd pmos_lvt l=20n nfin=9    $ 9 fins: one more than half, for the drop across it
Np_by5 u5 code5 up vdd pmos_lvt l=20n nfin=5    $ 5 fins: as Np_by4

* pull-down chain, a resistor bypassed while its bit is high
Rdn0 vss d1 {52*rscale}                         $ as Rup0
Rdn1 d1 d2 {104*rscale}                         $ as Rup1
Rdn2 d2 d3 {208*rscale}                         $ as Rup2
Rdn3 d3 d4 {416*rscale}                         $ as Rup3
Rdn4 d4 d5 {811*rscale}                         $ as Rup4
Rdn5 d5 down {1615*rscale}                      $ as Rup5
Nn_by0 vss code0 d1 vss nmos_lvt l=20n nfin=128 $ as Np_by0, 42 ohm at tt (ron table)
Nn_by1 d1 code1 d2 vss nmos_lvt l=20n nfin=64   $ as Np_by1
Nn_by2 d2 code2 d3 vss nmos_lvt l=20n nfin=32   $ as Np_by2
Nn_by3 d3 code3 d4 vss nmos_lvt l=20n nfin=16   $ as Np_by3
Nn_by4 d4 code4 d5 vss nmos_lvt l=20n nfin=9    $ as Np_by4
Nn_by5 d5 code5 down vss nmos_lvt l=20n nfin=5  $ as Np_by5

* output driver
Np_out out mid vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: the phase buffer's 56 input fins and pass gate, as the strobe line's output
Nn_out out mid vss vss nmos_lvt l=20n nfin=16   $ as Np_out

* wire loads
Cw_mid mid vss {0.15e-15*wscale}
Cw_up up vss {0.15e-15*wscale}
Cw_down down vss {0.15e-15*wscale}
Cw_u5 u5 vss {0.15e-15*wscale}
Cw_d5 d5 vss {0.15e-15*wscale}
.ends duty_trim
