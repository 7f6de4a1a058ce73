* strongarm: StrongARM comparator with inverting output buffers
.subckt strongarm inp inn clk outp outn vdd vss

* Tail and input pair
* The pair is NMOS although the low threshold sits near 0.39 V. At ss a fin gives 8 uA at
* 0.39 V and 25 uA at 0.61 V, against 2 uA and nearly nothing for a PMOS pair at the same
* levels, so NMOS covers the whole 0.33 to 0.70 V range and PMOS covers none of it better.
* 6 fins: 3 mV resolves in under 40 ps at ss, inside 80 ps, and keeps clk near 0.5 fF
Ntail tail clk vss vss nmos_lvt l=20n nfin=6
* 24 fins: offset 15 mV * sqrt(2/24) = 4.3 mV sigma, 1.2 to 1.8 fF on the pad
Ninp xp inp tail vss nmos_lvt l=20n nfin=24
* 24 fins: matches Ninp
Ninn xn inn tail vss nmos_lvt l=20n nfin=24

* Regenerative latch
* 4 fins: sets the regeneration time constant with Nloadp
Nlatchp ap an xp vss nmos_lvt l=20n nfin=4
* 4 fins: matches Nlatchp
Nlatchn an ap xn vss nmos_lvt l=20n nfin=4
* 4 fins: restores the losing node to vdd against the output buffer
Nloadp ap an vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: matches Nloadp
Nloadn an ap vdd vdd pmos_lvt l=20n nfin=4

* Reset
* 2 fins: outputs return low about 40 ps into the 100 ps low phase at ss
Nresetp ap clk vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: matches Nresetp
Nresetn an clk vdd vdd pmos_lvt l=20n nfin=2
* The x nodes get no reset switches of their own, to stay within 14 devices. They charge
* to about vdd - vth through Nlatchp and Nlatchn, and Nequal removes any difference left
* by the last decision, so no hysteresis is carried into the next cycle.
* 2 fins: shorts xp to xn during reset
Nequal xp clk xn vdd pmos_lvt l=20n nfin=2

* Output buffers
* 2 fins: pulls outp low through reset, when ap sits at vdd
Noutpn outp ap vss vss nmos_lvt l=20n nfin=2
* 3 fins: drives sr_latch s (8 fins) and 1 fF of wire
Noutpp outp ap vdd vdd pmos_lvt l=20n nfin=3
* 2 fins: matches Noutpn
Noutnn outn an vss vss nmos_lvt l=20n nfin=2
* 3 fins: matches Noutpp
Noutnp outn an vdd vdd pmos_lvt l=20n nfin=3

* Wire loads
Cw_tail tail vss {0.15e-15*wscale}
Cw_xp xp vss {0.15e-15*wscale}
Cw_xn xn vss {0.15e-15*wscale}
Cw_ap ap vss {0.15e-15*wscale}
Cw_an an vss {0.15e-15*wscale}

.ends strongarm
