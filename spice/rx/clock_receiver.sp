* clock_receiver: POD forwarded-clock receiver
.subckt clock_receiver in vref out vdd vss

* input pair against vref
Nin an in tail vss nmos_lvt l=20n nfin=6     $ 6 fins: gain of a few at 10 GHz with the 4.5 kohm loads
Nref ap vref tail vss nmos_lvt l=20n nfin=6  $ matches Nin
Ntail tail vdd vss vss nmos_lvt l=20n nfin=6 $ triode tail, leaves the pair headroom at 0.45 V common mode
Rload_n vdd an {4500*rscale}                 $ puts the pair's output level near the inverter trip point
Rload_p vdd ap {4500*rscale}                 $ matches Rload_n

* ac coupling into self-biased inverters
* The coupling hides the pair's corner-dependent output level, so each inverter sits at its own
* trip point. Rd is kept 15 times Rf because its DC pull moves that point and costs duty.
Cc_n an xn {8e-15*cscale}                    $ 8 fF: 25 times the inverter gate, little loss
Cc_p ap xp {8e-15*cscale}                    $ matches Cc_n
Rf_n yn xn {20000*rscale}                    $ 160 ps with Cc, pole near 1 GHz, far under 10 GHz
Rf_p yp xp {20000*rscale}                    $ matches Rf_n
Rd_n an xn {300000*rscale}                   $ weak DC path, too weak to stop the inverters toggling with no clock
Rd_p ap xp {300000*rscale}                   $ matches Rd_n
Npa yn xn vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: about 8 ps into 1 fF at ss (inverter delay run)
Nna yn xn vss vss nmos_lvt l=20n nfin=2      $ same fins as Npa, trip near mid-supply
Npb yp xp vdd vdd pmos_lvt l=20n nfin=2      $ matches Npa
Nnb yp xp vss vss nmos_lvt l=20n nfin=2      $ matches Nna

* weak cross coupling
Npx yn yp vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: pulls the halves to cross together, too weak to latch
Nnx yn yp vss vss nmos_lvt l=20n nfin=1      $ as Npx
Npy yp yn vdd vdd pmos_lvt l=20n nfin=1      $ as Npx
Nny yp yn vss vss nmos_lvt l=20n nfin=1      $ as Npx

* output buffer
Npo1 zn yn vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins, fanout 2 from the inverter stage
Nno1 zn yn vss vss nmos_lvt l=20n nfin=2     $ as Npo1
Npd zp yp vdd vdd pmos_lvt l=20n nfin=2      $ dummy, loads yp like Npo1 loads yn
Nnd zp yp vss vss nmos_lvt l=20n nfin=2      $ as Npd
Npo2 out zn vdd vdd pmos_lvt l=20n nfin=6    $ 6 fins: rise within 0.8 ps of fall from ss to ff into the strobe line, the retimer and 1 fF
Nno2 out zn vss vss nmos_lvt l=20n nfin=5    $ 5 fins: with Npo2 sets the output's duty (rxclock bench)

* wire loads
Cw_tail tail vss {0.15e-15*wscale}
Cw_an an vss {0.15e-15*wscale}
Cw_ap ap vss {0.15e-15*wscale}
Cw_xn xn vss {0.15e-15*wscale}
Cw_xp xp vss {0.15e-15*wscale}
Cw_yn yn vss {0.15e-15*wscale}
Cw_yp yp vss {0.15e-15*wscale}
Cw_zn zn vss {0.15e-15*wscale}
Cw_zp zp vss {0.15e-15*wscale}
.ends clock_receiver
