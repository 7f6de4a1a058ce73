* r2r_dac: 10-bit voltage-mode R-2R reference, 0 to VDD

* One 2R leg with its switch
* The switch fins set the leg's on-resistance to about 14 ohm at tt, 0.3 % of 2R, and the drawn
* resistor is 2R less that, so the leg is 2R at tt. At ss the switch rises 1.38 times against
* 1.2 times for the resistors (ron table), which leaves the MSB step about 0.2 LSB off.
.subckt r2r_dac_leg code node vdd vss
Npre_n code_n code vss vss nmos_lvt l=20n nfin=16 $ 16 fins: about 50 fF of switch gates in 55 ps at ss (inverter table)
Npre_p code_n code vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: matches the NMOS
Nswitch_n leg code_n vss vss nmos_lvt l=20n nfin=384 $ 384 fins: 14.1 ohm at tt (ron table)
Nswitch_p leg code_n vdd vdd pmos_lvt l=20n nfin=524 $ 524 fins: 14.1 ohm at tt, equal to the NMOS (ron table)
Rleg leg node {4.986e3*rscale}
Cw_code_n code_n vss {0.15e-15*wscale}
Cw_leg leg vss {0.15e-15*wscale}
.ends r2r_dac_leg

.subckt r2r_dac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss

* bit legs
Xleg9 code9 out vdd vss r2r_dac_leg
Xleg8 code8 node8 vdd vss r2r_dac_leg
Xleg7 code7 node7 vdd vss r2r_dac_leg
Xleg6 code6 node6 vdd vss r2r_dac_leg
Xleg5 code5 node5 vdd vss r2r_dac_leg
Xleg4 code4 node4 vdd vss r2r_dac_leg
Xleg3 code3 node3 vdd vss r2r_dac_leg
Xleg2 code2 node2 vdd vss r2r_dac_leg
Xleg1 code1 node1 vdd vss r2r_dac_leg
Xleg0 code0 node0 vdd vss r2r_dac_leg

* series resistors
Rseries8 node8 out {2.5e3*rscale}
Rseries7 node7 node8 {2.5e3*rscale}
Rseries6 node6 node7 {2.5e3*rscale}
Rseries5 node5 node6 {2.5e3*rscale}
Rseries4 node4 node5 {2.5e3*rscale}
Rseries3 node3 node4 {2.5e3*rscale}
Rseries2 node2 node3 {2.5e3*rscale}
Rseries1 node1 node2 {2.5e3*rscale}
Rseries0 node0 node1 {2.5e3*rscale}

* termination leg
* The always-on switch copies a bit switch at zero, so the last leg is 2R like the others.
Nterminate terminate vdd vss vss nmos_lvt l=20n nfin=384 $ 384 fins: matches a bit switch
Rterminate terminate node0 {4.986e3*rscale}

* output capacitor
* The comparator kicks about 0.15 fC onto its reference input at each compare. A bare 10 kohm
* ladder dipped 58 mV and the detector read 62 mV of offset at tt. With 20 fF on 2.5 kohm the
* offset is 3.9 mV, and the output still settles in about 60 ps at tt and 80 ps at ss.
Coutput out vss {20e-15*cscale}

* wire loads
Cw_node8 node8 vss {0.15e-15*wscale}
Cw_node7 node7 vss {0.15e-15*wscale}
Cw_node6 node6 vss {0.15e-15*wscale}
Cw_node5 node5 vss {0.15e-15*wscale}
Cw_node4 node4 vss {0.15e-15*wscale}
Cw_node3 node3 vss {0.15e-15*wscale}
Cw_node2 node2 vss {0.15e-15*wscale}
Cw_node1 node1 vss {0.15e-15*wscale}
Cw_node0 node0 vss {0.15e-15*wscale}
Cw_terminate terminate vss {0.15e-15*wscale}
Cw_out out vss {0.15e-15*wscale}

.ends r2r_dac
