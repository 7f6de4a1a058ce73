* strongarm: StrongARM comparator with inverting output buffers
.subckt strongarm inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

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
* The x nodes reset to vdd through their own switches. Without them they only reached about
* vdd - vth through Nlatchp and Nlatchn, and once the trim capacitors were added they did not
* get there within the 100 ps reset at ss: a 3 mV decision after a 100 mV one came out wrong.
* The tail gets no reset switch, because the pair would then conduct from the precharged x
* nodes to ground all through reset. It settles a threshold below the input instead.
* 4 fins: 2.8 kohm at ss (ron table) charges about 3 fF of x node and trim in 10 ps
Nresetxp xp clk vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: matches Nresetxp
Nresetxn xn clk vdd vdd pmos_lvt l=20n nfin=4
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

* Offset trim
* Each x node carries capacitors whose bottom plates are switched to vdd by PMOS: on xn when a
* trim bit is high, on xp when it is low. Every code keeps the same total load, so the offset
* moves evenly with the code. Both sides use PMOS because an x node only falls from its reset
* level, so a floating plate only falls below vdd and its PMOS stays off. An NMOS plate switch to
* vss was tried on xn: its floating plates fell below vss, conducted, and carried charge from one
* decision to the next, which moved the trip point by over 3 mV after a large decision at ss.
* A switched-off plate still couples through its own 0.15 fF wire, so each capacitor is sized
* for its weight w against that nominal wire and the switch's off capacitance (about 6 aF a
* fin): C = (w + sqrt(w^2 + 4 w (0.15 fF + 6 aF x fins))) / 2.
* The weight of one code is 11.5 aF. The step grows with cscale and with the input common mode,
* about two to one from ff at the low threshold to ss at the high one, so 7 bits are needed to
* cover 4 sigma at the first and keep steps under 1 mV at the second (slicer testbench trim runs).
* Bits 3 to 6 are built from equal cells, so that their weights track over cscale and corner.
* The cells sit under their binary weights (7.45 and 14.6 rather than 8 and 16) and bits 0 and
* 1 a little under theirs, because the small plates couple more weakly than their values; with
* 7.6 and 15.2 every step across a 16-code boundary was 1.0 to 1.2 mV at ss.

* Trim bit complements
* 1 fin: static gate drive
Ntrimb0n trimb0 trim0 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb0p trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb1n trimb1 trim1 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb1p trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb2n trimb2 trim2 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb2p trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb3n trimb3 trim3 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb3p trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb4n trimb4 trim4 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb4p trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb5n trimb5 trim5 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb5p trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb6n trimb6 trim6 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ntrimb6p trimb6 trim6 vdd vdd pmos_lvt l=20n nfin=1

* Trim capacitors
* 1 fin: 7.4 kohm (ron table, tt) into under 0.1 fF, weight 0.95
Ntrimn0 bn0 trimb0 vdd vdd pmos_lvt l=20n nfin=1
Ctrimn0 xn bn0 {((0.95*11.5e-18)+sqrt((0.95*11.5e-18)*(0.95*11.5e-18)+4*(0.95*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
Ntrimp0 bp0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Ctrimp0 xp bp0 {((0.95*11.5e-18)+sqrt((0.95*11.5e-18)*(0.95*11.5e-18)+4*(0.95*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
* 1 fin: 7.4 kohm (ron table, tt) into under 0.1 fF, weight 1.92
Ntrimn1 bn1 trimb1 vdd vdd pmos_lvt l=20n nfin=1
Ctrimn1 xn bn1 {((1.92*11.5e-18)+sqrt((1.92*11.5e-18)*(1.92*11.5e-18)+4*(1.92*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
Ntrimp1 bp1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Ctrimp1 xp bp1 {((1.92*11.5e-18)+sqrt((1.92*11.5e-18)*(1.92*11.5e-18)+4*(1.92*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
* 1 fin: 7.4 kohm (ron table, tt) into under 0.1 fF, weight 4
Ntrimn2 bn2 trimb2 vdd vdd pmos_lvt l=20n nfin=1
Ctrimn2 xn bn2 {((4*11.5e-18)+sqrt((4*11.5e-18)*(4*11.5e-18)+4*(4*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
Ntrimp2 bp2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Ctrimp2 xp bp2 {((4*11.5e-18)+sqrt((4*11.5e-18)*(4*11.5e-18)+4*(4*11.5e-18)*(0.15e-15+1*6e-18)))/2*cscale}
* 2 fins: 3.7 kohm (ron table, tt) holds a 0.15 fF plate, one cell of weight 7.45
Ntrimn3 bn3 trimb3 vdd vdd pmos_lvt l=20n nfin=2
Ctrimn3 xn bn3 {((7.45*11.5e-18)+sqrt((7.45*11.5e-18)*(7.45*11.5e-18)+4*(7.45*11.5e-18)*(0.15e-15+2*6e-18)))/2*cscale}
Ntrimp3 bp3 trim3 vdd vdd pmos_lvt l=20n nfin=2
Ctrimp3 xp bp3 {((7.45*11.5e-18)+sqrt((7.45*11.5e-18)*(7.45*11.5e-18)+4*(7.45*11.5e-18)*(0.15e-15+2*6e-18)))/2*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.25 fF plate, 1 cell of weight 14.6
Ntrimn4 bn4 trimb4 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn4 xn bn4 {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp4 bp4 trim4 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp4 xp bp4 {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.25 fF plate, 2 cells of weight 14.6
Ntrimn5a bn5a trimb5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn5a xn bn5a {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp5a bp5a trim5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp5a xp bp5a {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimn5b bn5b trimb5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn5b xn bn5b {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp5b bp5b trim5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp5b xp bp5b {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.25 fF plate, 4 cells of weight 14.6
Ntrimn6a bn6a trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6a xn bn6a {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp6a bp6a trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6a xp bp6a {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimn6b bn6b trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6b xn bn6b {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp6b bp6b trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6b xp bp6b {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimn6c bn6c trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6c xn bn6c {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp6c bp6c trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6c xp bp6c {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimn6d bn6d trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6d xn bn6d {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}
Ntrimp6d bp6d trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6d xp bp6d {((14.6*11.5e-18)+sqrt((14.6*11.5e-18)*(14.6*11.5e-18)+4*(14.6*11.5e-18)*(0.15e-15+4*6e-18)))/2*cscale}

* Wire loads
Cw_tail tail vss {0.15e-15*wscale}
Cw_xp xp vss {0.15e-15*wscale}
Cw_xn xn vss {0.15e-15*wscale}
Cw_ap ap vss {0.15e-15*wscale}
Cw_an an vss {0.15e-15*wscale}
Cw_trimb0 trimb0 vss {0.15e-15*wscale}
Cw_trimb1 trimb1 vss {0.15e-15*wscale}
Cw_trimb2 trimb2 vss {0.15e-15*wscale}
Cw_trimb3 trimb3 vss {0.15e-15*wscale}
Cw_trimb4 trimb4 vss {0.15e-15*wscale}
Cw_trimb5 trimb5 vss {0.15e-15*wscale}
Cw_trimb6 trimb6 vss {0.15e-15*wscale}
Cw_bn0 bn0 vss {0.15e-15*wscale}
Cw_bp0 bp0 vss {0.15e-15*wscale}
Cw_bn1 bn1 vss {0.15e-15*wscale}
Cw_bp1 bp1 vss {0.15e-15*wscale}
Cw_bn2 bn2 vss {0.15e-15*wscale}
Cw_bp2 bp2 vss {0.15e-15*wscale}
Cw_bn3 bn3 vss {0.15e-15*wscale}
Cw_bp3 bp3 vss {0.15e-15*wscale}
Cw_bn4 bn4 vss {0.15e-15*wscale}
Cw_bp4 bp4 vss {0.15e-15*wscale}
Cw_bn5a bn5a vss {0.15e-15*wscale}
Cw_bp5a bp5a vss {0.15e-15*wscale}
Cw_bn5b bn5b vss {0.15e-15*wscale}
Cw_bp5b bp5b vss {0.15e-15*wscale}
Cw_bn6a bn6a vss {0.15e-15*wscale}
Cw_bp6a bp6a vss {0.15e-15*wscale}
Cw_bn6b bn6b vss {0.15e-15*wscale}
Cw_bp6b bp6b vss {0.15e-15*wscale}
Cw_bn6c bn6c vss {0.15e-15*wscale}
Cw_bp6c bp6c vss {0.15e-15*wscale}
Cw_bn6d bn6d vss {0.15e-15*wscale}
Cw_bp6d bp6d vss {0.15e-15*wscale}

.ends strongarm
