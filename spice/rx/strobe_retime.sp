* strobe_retime: the strobe code's flops at the line, on the receive clock
.subckt strobe_retime ck reset d6 d5 d4 d3 d2 d1 d0 q6 q5 q4 q3 q2 q1 q0 vdd vss

* The flops take ck from the receiver output that enters the line (ckfull), not from the line's
* output, because its phase is the same at every code and a code change can't move the edge
* that launches it. Every bit leaves on the rising edge, 45 to 74 ps later from ff to ss, and
* the line's 400 ps control filters spread the load change over four periods from there.
* Rising and falling bits are still taken up to about 1 ps apart at ss, so a write landing in that
* gap can leave some bits one period after the others. The line then holds a distant code for
* 100 ps, which its filters pass as about a fifth of a gate swing.

* local clocks
* ck sees one 1-fin inverter. A 4-fin first stage loaded ckfull with 0.40 fF at ss and moved the
* rxpath bench's sampling clocks 0.4 ps further from quadrature.
* ckp comes through an always-on pass gate and ckn through an inverter of matched delay, so every
* pass gate's two halves switch within 0.6 ps of each other. With ckn one inverter behind ckp,
* a rising bit met its master closed 6 to 8 ps before a falling one, and a write arriving in
* between left bit 6 one period apart from bits 5 to 0.
Npck ckr ck vdd vdd pmos_lvt l=20n nfin=1     $ 1 fin: 0.10 fF on ck at ss (inverter table), about 10 ps into the next stage
Nnck ckr ck vss vss nmos_lvt l=20n nfin=1     $ as Npck
Npcm ckm ckr vdd vdd pmos_lvt l=20n nfin=6    $ 6 fins: drives ckn's inverter and, through the pass gate, ckp's 28 gate fins
Nncm ckm ckr vss vss nmos_lvt l=20n nfin=6    $ as Npcm
Npcn ckn ckm vdd vdd pmos_lvt l=20n nfin=6    $ 6 fins: with the 2-fin pass gate, ckn within 0.6 ps of ckp at tt, ss and ff
Nncn ckn ckm vss vss nmos_lvt l=20n nfin=6    $ as Npcn
Nnct ckp vdd ckm vss nmos_lvt l=20n nfin=2    $ 2 fins: the pass gate's resistance stands in for ckn's inverter delay
Npct ckp vss ckm vdd pmos_lvt l=20n nfin=2    $ as Nnct

* reset
* While reset is high each code bit bypasses its flop, so the line's control filters settle to
* the reset code whether or not the forwarded clock runs. The flops keep clocking underneath,
* so the release changes nothing at q.
Nprs resetb reset vdd vdd pmos_lvt l=20n nfin=1  $ static control, minimum size
Nnrs resetb reset vss vss nmos_lvt l=20n nfin=1  $ as Nprs

* bit 6
Nnm6 m6 ckn d6 vss nmos_lvt l=20n nfin=1   $ master pass gate, open while ck is low; 1 fin drives one 1-fin inverter
Npm6 m6 ckp d6 vdd pmos_lvt l=20n nfin=1   $ matches Nnm6
Npmi6 mb6 m6 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, loads m6 and the slave gate lightly
Nnmi6 mb6 m6 vss vss nmos_lvt l=20n nfin=1  $ as Npmi6
Npmf6 mf6 mb6 vdd vdd pmos_lvt l=20n nfin=1  $ master keeper, minimum size
Nnmf6 mf6 mb6 vss vss nmos_lvt l=20n nfin=1  $ as Npmf6
Nnmk6 m6 ckp mf6 vss nmos_lvt l=20n nfin=1  $ keeper gate, closed while ck is high
Npmk6 m6 ckn mf6 vdd pmos_lvt l=20n nfin=1  $ matches Nnmk6
Nns6 s6 ckp mb6 vss nmos_lvt l=20n nfin=1   $ slave pass gate, open while ck is high
Nps6 s6 ckn mb6 vdd pmos_lvt l=20n nfin=1   $ matches Nns6
Npsi6 sb6 s6 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: about 4 ps into the keeper and the 2-fin tristate gates at ss (8.2 ps/fF, inverter table)
Nnsi6 sb6 s6 vss vss nmos_lvt l=20n nfin=2  $ as Npsi6
Npsf6 sf6 sb6 vdd vdd pmos_lvt l=20n nfin=1  $ slave keeper, minimum size
Nnsf6 sf6 sb6 vss vss nmos_lvt l=20n nfin=1  $ as Npsf6
Nnsk6 s6 ckn sf6 vss nmos_lvt l=20n nfin=1  $ keeper gate, closed while ck is low
Npsk6 s6 ckp sf6 vdd pmos_lvt l=20n nfin=1  $ matches Nnsk6
Npfa6 fp6 sb6 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series act as one, about 9 ps into the output inverter at ss
Npfb6 x6 reset fp6 vdd pmos_lvt l=20n nfin=2  $ flop path, on out of reset; as Npfa6
Nnfb6 x6 resetb fn6 vss nmos_lvt l=20n nfin=2  $ as Npfb6
Nnfa6 fn6 sb6 vss vss nmos_lvt l=20n nfin=2  $ as Npfa6
Npba6 bp6 d6 vdd vdd pmos_lvt l=20n nfin=2  $ bypass in reset, as the flop path
Npbb6 x6 resetb bp6 vdd pmos_lvt l=20n nfin=2  $ as Npba6
Nnbb6 x6 reset bn6 vss nmos_lvt l=20n nfin=2  $ as Npba6
Nnba6 bn6 d6 vss vss nmos_lvt l=20n nfin=2  $ as Npba6
Npq6 q6 x6 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: code6 carries seven decode gates and 1 fF of wire (1.8 fF), about 7 ps at ss (4.1 ps/fF)
Nnq6 q6 x6 vss vss nmos_lvt l=20n nfin=4   $ as Npq6

* bit 5
Nnm5 m5 ckn d5 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm5 m5 ckp d5 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi5 mb5 m5 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi5 mb5 m5 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf5 mf5 mb5 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf5 mf5 mb5 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk5 m5 ckp mf5 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk5 m5 ckn mf5 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns5 s5 ckp mb5 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps5 s5 ckn mb5 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi5 sb5 s5 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi5 sb5 s5 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf5 sf5 sb5 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf5 sf5 sb5 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk5 s5 ckn sf5 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk5 s5 ckp sf5 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa5 fp5 sb5 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb5 x5 reset fp5 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb5 x5 resetb fn5 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa5 fn5 sb5 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba5 bp5 d5 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb5 x5 resetb bp5 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb5 x5 reset bn5 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba5 bn5 d5 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq5 q5 x5 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq5 q5 x5 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* bit 4
Nnm4 m4 ckn d4 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm4 m4 ckp d4 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi4 mb4 m4 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi4 mb4 m4 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf4 mf4 mb4 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf4 mf4 mb4 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk4 m4 ckp mf4 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk4 m4 ckn mf4 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns4 s4 ckp mb4 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps4 s4 ckn mb4 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi4 sb4 s4 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi4 sb4 s4 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf4 sf4 sb4 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf4 sf4 sb4 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk4 s4 ckn sf4 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk4 s4 ckp sf4 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa4 fp4 sb4 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb4 x4 reset fp4 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb4 x4 resetb fn4 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa4 fn4 sb4 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba4 bp4 d4 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb4 x4 resetb bp4 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb4 x4 reset bn4 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba4 bn4 d4 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq4 q4 x4 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq4 q4 x4 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* bit 3
Nnm3 m3 ckn d3 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm3 m3 ckp d3 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi3 mb3 m3 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi3 mb3 m3 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf3 mf3 mb3 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf3 mf3 mb3 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk3 m3 ckp mf3 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk3 m3 ckn mf3 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns3 s3 ckp mb3 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps3 s3 ckn mb3 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi3 sb3 s3 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi3 sb3 s3 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf3 sf3 sb3 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf3 sf3 sb3 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk3 s3 ckn sf3 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk3 s3 ckp sf3 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa3 fp3 sb3 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb3 x3 reset fp3 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb3 x3 resetb fn3 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa3 fn3 sb3 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba3 bp3 d3 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb3 x3 resetb bp3 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb3 x3 reset bn3 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba3 bn3 d3 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq3 q3 x3 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq3 q3 x3 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* bit 2
Nnm2 m2 ckn d2 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm2 m2 ckp d2 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi2 mb2 m2 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi2 mb2 m2 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf2 mf2 mb2 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf2 mf2 mb2 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk2 m2 ckp mf2 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk2 m2 ckn mf2 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns2 s2 ckp mb2 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps2 s2 ckn mb2 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi2 sb2 s2 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi2 sb2 s2 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf2 sf2 sb2 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf2 sf2 sb2 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk2 s2 ckn sf2 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk2 s2 ckp sf2 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa2 fp2 sb2 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb2 x2 reset fp2 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb2 x2 resetb fn2 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa2 fn2 sb2 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba2 bp2 d2 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb2 x2 resetb bp2 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb2 x2 reset bn2 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba2 bn2 d2 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq2 q2 x2 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq2 q2 x2 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* bit 1
Nnm1 m1 ckn d1 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm1 m1 ckp d1 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi1 mb1 m1 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi1 mb1 m1 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf1 mf1 mb1 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf1 mf1 mb1 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk1 m1 ckp mf1 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk1 m1 ckn mf1 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns1 s1 ckp mb1 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps1 s1 ckn mb1 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi1 sb1 s1 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi1 sb1 s1 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf1 sf1 sb1 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf1 sf1 sb1 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk1 s1 ckn sf1 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk1 s1 ckp sf1 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa1 fp1 sb1 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb1 x1 reset fp1 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb1 x1 resetb fn1 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa1 fn1 sb1 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba1 bp1 d1 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb1 x1 resetb bp1 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb1 x1 reset bn1 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba1 bn1 d1 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq1 q1 x1 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq1 q1 x1 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* bit 0
Nnm0 m0 ckn d0 vss nmos_lvt l=20n nfin=1   $ as bit 6
Npm0 m0 ckp d0 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npmi0 mb0 m0 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmi0 mb0 m0 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmf0 mf0 mb0 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnmf0 mf0 mb0 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnmk0 m0 ckp mf0 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npmk0 m0 ckn mf0 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nns0 s0 ckp mb0 vss nmos_lvt l=20n nfin=1   $ as bit 6
Nps0 s0 ckn mb0 vdd pmos_lvt l=20n nfin=1   $ as bit 6
Npsi0 sb0 s0 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnsi0 sb0 s0 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npsf0 sf0 sb0 vdd vdd pmos_lvt l=20n nfin=1  $ as bit 6
Nnsf0 sf0 sb0 vss vss nmos_lvt l=20n nfin=1  $ as bit 6
Nnsk0 s0 ckn sf0 vss nmos_lvt l=20n nfin=1  $ as bit 6
Npsk0 s0 ckp sf0 vdd pmos_lvt l=20n nfin=1  $ as bit 6
Npfa0 fp0 sb0 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npfb0 x0 reset fp0 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnfb0 x0 resetb fn0 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnfa0 fn0 sb0 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npba0 bp0 d0 vdd vdd pmos_lvt l=20n nfin=2  $ as bit 6
Npbb0 x0 resetb bp0 vdd pmos_lvt l=20n nfin=2  $ as bit 6
Nnbb0 x0 reset bn0 vss nmos_lvt l=20n nfin=2  $ as bit 6
Nnba0 bn0 d0 vss vss nmos_lvt l=20n nfin=2  $ as bit 6
Npq0 q0 x0 vdd vdd pmos_lvt l=20n nfin=4   $ as bit 6, so every bit launches alike
Nnq0 q0 x0 vss vss nmos_lvt l=20n nfin=4   $ as bit 6

* wire loads
Cw_ckr ckr vss {0.15e-15*wscale}
Cw_ckm ckm vss {0.15e-15*wscale}
Cw_ckn ckn vss {0.15e-15*wscale}
Cw_ckp ckp vss {0.15e-15*wscale}
Cw_resetb resetb vss {0.15e-15*wscale}
Cw_m6 m6 vss {0.15e-15*wscale}
Cw_mb6 mb6 vss {0.15e-15*wscale}
Cw_mf6 mf6 vss {0.15e-15*wscale}
Cw_s6 s6 vss {0.15e-15*wscale}
Cw_sb6 sb6 vss {0.15e-15*wscale}
Cw_sf6 sf6 vss {0.15e-15*wscale}
Cw_fp6 fp6 vss {0.15e-15*wscale}
Cw_fn6 fn6 vss {0.15e-15*wscale}
Cw_bp6 bp6 vss {0.15e-15*wscale}
Cw_bn6 bn6 vss {0.15e-15*wscale}
Cw_x6 x6 vss {0.15e-15*wscale}
Cw_m5 m5 vss {0.15e-15*wscale}
Cw_mb5 mb5 vss {0.15e-15*wscale}
Cw_mf5 mf5 vss {0.15e-15*wscale}
Cw_s5 s5 vss {0.15e-15*wscale}
Cw_sb5 sb5 vss {0.15e-15*wscale}
Cw_sf5 sf5 vss {0.15e-15*wscale}
Cw_fp5 fp5 vss {0.15e-15*wscale}
Cw_fn5 fn5 vss {0.15e-15*wscale}
Cw_bp5 bp5 vss {0.15e-15*wscale}
Cw_bn5 bn5 vss {0.15e-15*wscale}
Cw_x5 x5 vss {0.15e-15*wscale}
Cw_m4 m4 vss {0.15e-15*wscale}
Cw_mb4 mb4 vss {0.15e-15*wscale}
Cw_mf4 mf4 vss {0.15e-15*wscale}
Cw_s4 s4 vss {0.15e-15*wscale}
Cw_sb4 sb4 vss {0.15e-15*wscale}
Cw_sf4 sf4 vss {0.15e-15*wscale}
Cw_fp4 fp4 vss {0.15e-15*wscale}
Cw_fn4 fn4 vss {0.15e-15*wscale}
Cw_bp4 bp4 vss {0.15e-15*wscale}
Cw_bn4 bn4 vss {0.15e-15*wscale}
Cw_x4 x4 vss {0.15e-15*wscale}
Cw_m3 m3 vss {0.15e-15*wscale}
Cw_mb3 mb3 vss {0.15e-15*wscale}
Cw_mf3 mf3 vss {0.15e-15*wscale}
Cw_s3 s3 vss {0.15e-15*wscale}
Cw_sb3 sb3 vss {0.15e-15*wscale}
Cw_sf3 sf3 vss {0.15e-15*wscale}
Cw_fp3 fp3 vss {0.15e-15*wscale}
Cw_fn3 fn3 vss {0.15e-15*wscale}
Cw_bp3 bp3 vss {0.15e-15*wscale}
Cw_bn3 bn3 vss {0.15e-15*wscale}
Cw_x3 x3 vss {0.15e-15*wscale}
Cw_m2 m2 vss {0.15e-15*wscale}
Cw_mb2 mb2 vss {0.15e-15*wscale}
Cw_mf2 mf2 vss {0.15e-15*wscale}
Cw_s2 s2 vss {0.15e-15*wscale}
Cw_sb2 sb2 vss {0.15e-15*wscale}
Cw_sf2 sf2 vss {0.15e-15*wscale}
Cw_fp2 fp2 vss {0.15e-15*wscale}
Cw_fn2 fn2 vss {0.15e-15*wscale}
Cw_bp2 bp2 vss {0.15e-15*wscale}
Cw_bn2 bn2 vss {0.15e-15*wscale}
Cw_x2 x2 vss {0.15e-15*wscale}
Cw_m1 m1 vss {0.15e-15*wscale}
Cw_mb1 mb1 vss {0.15e-15*wscale}
Cw_mf1 mf1 vss {0.15e-15*wscale}
Cw_s1 s1 vss {0.15e-15*wscale}
Cw_sb1 sb1 vss {0.15e-15*wscale}
Cw_sf1 sf1 vss {0.15e-15*wscale}
Cw_fp1 fp1 vss {0.15e-15*wscale}
Cw_fn1 fn1 vss {0.15e-15*wscale}
Cw_bp1 bp1 vss {0.15e-15*wscale}
Cw_bn1 bn1 vss {0.15e-15*wscale}
Cw_x1 x1 vss {0.15e-15*wscale}
Cw_m0 m0 vss {0.15e-15*wscale}
Cw_mb0 mb0 vss {0.15e-15*wscale}
Cw_mf0 mf0 vss {0.15e-15*wscale}
Cw_s0 s0 vss {0.15e-15*wscale}
Cw_sb0 sb0 vss {0.15e-15*wscale}
Cw_sf0 sf0 vss {0.15e-15*wscale}
Cw_fp0 fp0 vss {0.15e-15*wscale}
Cw_fn0 fn0 vss {0.15e-15*wscale}
Cw_bp0 bp0 vss {0.15e-15*wscale}
Cw_bn0 bn0 vss {0.15e-15*wscale}
Cw_x0 x0 vss {0.15e-15*wscale}
.ends strobe_retime
