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
* A switched-off plate still couples to its x node through its own wire and switch, so a
* capacitor C on a plate of drawn total T and fixed parasitic P weighs C^2 / (T + P). Every plate
* is therefore built alike, from a 4-fin switch, its wire and one cell of drawn capacitance
* (0.274 fF) split between the x node and a filler to vdd. The weights then follow C^2 at any
* cscale, corner or wire load. Bits 0 to 3 put sqrt(2^k / 16) of a cell on the x node, and bits
* 4 to 6 are one, two and four whole cells. When the small bits had smaller plates than the
* cells, they lost more weight at low cscale, and the carries jumped by up to 1.25 mV at ss with
* capacitors -20 %. Keep the small bits on the cells' switch as well. With their fillers on 1
* and 2 fins, the carries into codes 16 to 64 passed 1.6 mV at tt, most likely because those
* plates settle more slowly.
* A cell weighs 16 codes, about 10.5 aF a code on the nominal wire. The step grows with cscale
* and with the input common mode, about two to one from ff at the low threshold to ss at the high
* one, so 7 bits are needed to cover 4 sigma at the first and keep steps under 1 mV at the second
* (slicer testbench trim runs).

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
* 4 fins: a cell's switch and plate, a quarter of it on the x node (1 code)
Ntrimn0 bn0 trimb0 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn0 xn bn0 {0.25*0.2744e-15*cscale}
Cfilln0 bn0 vdd {0.75*0.2744e-15*cscale}
Ntrimp0 bp0 trim0 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp0 xp bp0 {0.25*0.2744e-15*cscale}
Cfillp0 bp0 vdd {0.75*0.2744e-15*cscale}
* 4 fins: a cell's switch and plate, sqrt(1/8) of it on the x node (2 codes)
Ntrimn1 bn1 trimb1 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn1 xn bn1 {sqrt(0.125)*0.2744e-15*cscale}
Cfilln1 bn1 vdd {(1-sqrt(0.125))*0.2744e-15*cscale}
Ntrimp1 bp1 trim1 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp1 xp bp1 {sqrt(0.125)*0.2744e-15*cscale}
Cfillp1 bp1 vdd {(1-sqrt(0.125))*0.2744e-15*cscale}
* 4 fins: a cell's switch and plate, half of it on the x node (4 codes)
Ntrimn2 bn2 trimb2 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn2 xn bn2 {0.5*0.2744e-15*cscale}
Cfilln2 bn2 vdd {0.5*0.2744e-15*cscale}
Ntrimp2 bp2 trim2 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp2 xp bp2 {0.5*0.2744e-15*cscale}
Cfillp2 bp2 vdd {0.5*0.2744e-15*cscale}
* 4 fins: a cell's switch and plate, sqrt(1/2) of it on the x node (8 codes)
Ntrimn3 bn3 trimb3 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn3 xn bn3 {sqrt(0.5)*0.2744e-15*cscale}
Cfilln3 bn3 vdd {(1-sqrt(0.5))*0.2744e-15*cscale}
Ntrimp3 bp3 trim3 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp3 xp bp3 {sqrt(0.5)*0.2744e-15*cscale}
Cfillp3 bp3 vdd {(1-sqrt(0.5))*0.2744e-15*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.27 fF plate, one cell (16 codes)
Ntrimn4 bn4 trimb4 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn4 xn bn4 {0.2744e-15*cscale}
Ntrimp4 bp4 trim4 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp4 xp bp4 {0.2744e-15*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.27 fF plate, two cells (32 codes)
Ntrimn5a bn5a trimb5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn5a xn bn5a {0.2744e-15*cscale}
Ntrimp5a bp5a trim5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp5a xp bp5a {0.2744e-15*cscale}
Ntrimn5b bn5b trimb5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn5b xn bn5b {0.2744e-15*cscale}
Ntrimp5b bp5b trim5 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp5b xp bp5b {0.2744e-15*cscale}
* 4 fins: 1.8 kohm (ron table, tt) holds a 0.27 fF plate, four cells (64 codes)
Ntrimn6a bn6a trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6a xn bn6a {0.2744e-15*cscale}
Ntrimp6a bp6a trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6a xp bp6a {0.2744e-15*cscale}
Ntrimn6b bn6b trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6b xn bn6b {0.2744e-15*cscale}
Ntrimp6b bp6b trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6b xp bp6b {0.2744e-15*cscale}
Ntrimn6c bn6c trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6c xn bn6c {0.2744e-15*cscale}
Ntrimp6c bp6c trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6c xp bp6c {0.2744e-15*cscale}
Ntrimn6d bn6d trimb6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimn6d xn bn6d {0.2744e-15*cscale}
Ntrimp6d bp6d trim6 vdd vdd pmos_lvt l=20n nfin=4
Ctrimp6d xp bp6d {0.2744e-15*cscale}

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
