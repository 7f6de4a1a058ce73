* strobe_delay: 7-bit switched-load delay line for the forwarded clock
.subckt strobe_delay in out code6 code5 code4 code3 code2 code1 code0 vdd vss

* twenty-six inverters
Np0 s0 in vdd vdd pmos_lvt l=20n nfin=6  $ 6 fins: 2.7 ps/fF rise against 3.5 fall at ss (inverter table), so a loaded stage reaches the rail at ss
Nn0 s0 in vss vss nmos_lvt l=20n nfin=4  $ 4 fins: with Np0 sets the unit near 0.9 ps at ss, under the 1.5 ps step (strobe bench)
Np1 s1 s0 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn1 s1 s0 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np4 s4 s3 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn4 s4 s3 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np5 s5 s4 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn5 s5 s4 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np6 s6 s5 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn6 s6 s5 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np7 s7 s6 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn7 s7 s6 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np8 s8 s7 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn8 s8 s7 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np9 s9 s8 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn9 s9 s8 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np10 s10 s9 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn10 s10 s9 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np11 s11 s10 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn11 s11 s10 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np12 s12 s11 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn12 s12 s11 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np13 s13 s12 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn13 s13 s12 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np14 s14 s13 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn14 s14 s13 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np15 s15 s14 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn15 s15 s14 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np16 s16 s15 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn16 s16 s15 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np17 s17 s16 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn17 s17 s16 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np18 s18 s17 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn18 s18 s17 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np19 s19 s18 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn19 s19 s18 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np20 s20 s19 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn20 s20 s19 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np21 s21 s20 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn21 s21 s20 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np22 s22 s21 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn22 s22 s21 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np23 s23 s22 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn23 s23 s22 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np24 s24 s23 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn24 s24 s23 vss vss nmos_lvt l=20n nfin=4  $ as Nn0
Np25 s25 s24 vdd vdd pmos_lvt l=20n nfin=6  $ as Np0
Nn25 s25 s24 vss vss nmos_lvt l=20n nfin=4  $ as Nn0

* output buffer
Npo1 b1 s25 vdd vdd pmos_lvt l=20n nfin=6    $ 6 fins: fan-out of about 3 into the output stage
Nno1 b1 s25 vss vss nmos_lvt l=20n nfin=6    $ as Npo1
Npo2 out b1 vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: the phase buffer's 56 input fins and pass gate; 12 fins fell 0.05 V short of the rail at ss
Nno2 out b1 vss vss nmos_lvt l=20n nfin=16   $ as Npo2

* thermometer decode of code6..code4
* Seven equal segments follow the three upper bits, so a carry into them adds one segment and
* never trades one large binary load against the sum of the smaller ones.
* segment 1: code6 + code5 + code4, NOR3
Np1a tb1x code6 vdd vdd pmos_lvt l=20n nfin=1  $ static control, minimum size
Np1b tb1y code5 tb1x vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np1c tb1 code4 tb1y vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn1a tb1 code6 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn1b tb1 code5 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn1c tb1 code4 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt1 t1 tb1 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt1 t1 tb1 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 2: code6 + code5, NOR2
Np2a tb2x code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np2b tb2 code5 tb2x vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn2a tb2 code6 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn2b tb2 code5 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt2 t2 tb2 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt2 t2 tb2 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 3: code6 + code5 code4, AOI21
Np3a tb3x code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np3b tb3 code5 tb3x vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np3c tb3 code4 tb3x vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn3a tb3 code6 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn3b tb3 code5 tb3y vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn3c tb3y code4 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt3 t3 tb3 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt3 t3 tb3 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 4: code6
Np4a tb4 code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn4a tb4 code6 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt4 t4 tb4 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt4 t4 tb4 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 5: code6 (code5 + code4), OAI21
Np5a tb5 code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np5b tb5x code5 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np5c tb5 code4 tb5x vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn5a tb5 code6 tb5y vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn5b tb5y code5 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn5c tb5y code4 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt5 t5 tb5 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt5 t5 tb5 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 6: code6 code5, NAND2
Np6a tb6 code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np6b tb6 code5 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn6a tb6 code6 tb6x vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn6b tb6x code5 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt6 t6 tb6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt6 t6 tb6 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
* segment 7: code6 code5 code4, NAND3
Np7a tb7 code6 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np7b tb7 code5 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Np7c tb7 code4 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nn7a tb7 code6 tb7x vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn7b tb7x code5 tb7y vss nmos_lvt l=20n nfin=1  $ as Np1a
Nn7c tb7y code4 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npt7 t7 tb7 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nnt7 t7 tb7 vss vss nmos_lvt l=20n nfin=1  $ as Np1a

* complements of the fine bits
Npi3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nni3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npi2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nni2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npi1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nni1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1  $ as Np1a
Npi0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1  $ as Np1a
Nni0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1  $ as Np1a

* control filters
* Every control and its complement reach the pass gates through a 400 ps RC. A write then
* turns loads on and off over several clock periods, and because a pass gate conducts over most
* of its gate swing, the new loads connect before the old ones leave. The delay only grows in
* between, so no clock pulse can shrink toward a runt.
Rg_seg1 t1 g_seg1 {200e3*rscale}  $ 200 kohm with 2 fF, slow against the 100 ps clock
Cg_seg1 g_seg1 vss {2e-15*cscale}  $ with the pass gates, sets the 400 ps filter
Rgb_seg1 tb1 gb_seg1 {200e3*rscale}  $ as the first filter
Cgb_seg1 gb_seg1 vss {2e-15*cscale}  $ as the first filter
Rg_seg2 t2 g_seg2 {200e3*rscale}  $ as the first filter
Cg_seg2 g_seg2 vss {2e-15*cscale}  $ as the first filter
Rgb_seg2 tb2 gb_seg2 {200e3*rscale}  $ as the first filter
Cgb_seg2 gb_seg2 vss {2e-15*cscale}  $ as the first filter
Rg_seg3 t3 g_seg3 {200e3*rscale}  $ as the first filter
Cg_seg3 g_seg3 vss {2e-15*cscale}  $ as the first filter
Rgb_seg3 tb3 gb_seg3 {200e3*rscale}  $ as the first filter
Cgb_seg3 gb_seg3 vss {2e-15*cscale}  $ as the first filter
Rg_seg4 t4 g_seg4 {200e3*rscale}  $ as the first filter
Cg_seg4 g_seg4 vss {2e-15*cscale}  $ as the first filter
Rgb_seg4 tb4 gb_seg4 {200e3*rscale}  $ as the first filter
Cgb_seg4 gb_seg4 vss {2e-15*cscale}  $ as the first filter
Rg_seg5 t5 g_seg5 {200e3*rscale}  $ as the first filter
Cg_seg5 g_seg5 vss {2e-15*cscale}  $ as the first filter
Rgb_seg5 tb5 gb_seg5 {200e3*rscale}  $ as the first filter
Cgb_seg5 gb_seg5 vss {2e-15*cscale}  $ as the first filter
Rg_seg6 t6 g_seg6 {200e3*rscale}  $ as the first filter
Cg_seg6 g_seg6 vss {2e-15*cscale}  $ as the first filter
Rgb_seg6 tb6 gb_seg6 {200e3*rscale}  $ as the first filter
Cgb_seg6 gb_seg6 vss {2e-15*cscale}  $ as the first filter
Rg_seg7 t7 g_seg7 {200e3*rscale}  $ as the first filter
Cg_seg7 g_seg7 vss {2e-15*cscale}  $ as the first filter
Rgb_seg7 tb7 gb_seg7 {200e3*rscale}  $ as the first filter
Cgb_seg7 gb_seg7 vss {2e-15*cscale}  $ as the first filter
Rg_bit3 code3 g_bit3 {200e3*rscale}  $ as the first filter
Cg_bit3 g_bit3 vss {2e-15*cscale}  $ as the first filter
Rgb_bit3 codeb3 gb_bit3 {200e3*rscale}  $ as the first filter
Cgb_bit3 gb_bit3 vss {2e-15*cscale}  $ as the first filter
Rg_bit2 code2 g_bit2 {200e3*rscale}  $ as the first filter
Cg_bit2 g_bit2 vss {2e-15*cscale}  $ as the first filter
Rgb_bit2 codeb2 gb_bit2 {200e3*rscale}  $ as the first filter
Cgb_bit2 gb_bit2 vss {2e-15*cscale}  $ as the first filter
Rg_bit1 code1 g_bit1 {200e3*rscale}  $ as the first filter
Cg_bit1 g_bit1 vss {2e-15*cscale}  $ as the first filter
Rgb_bit1 codeb1 gb_bit1 {200e3*rscale}  $ as the first filter
Cgb_bit1 gb_bit1 vss {2e-15*cscale}  $ as the first filter
Rg_bit0 code0 g_bit0 {200e3*rscale}  $ as the first filter
Cg_bit0 g_bit0 vss {2e-15*cscale}  $ as the first filter
Rgb_bit0 codeb0 gb_bit0 {200e3*rscale}  $ as the first filter
Cgb_bit0 gb_bit0 vss {2e-15*cscale}  $ as the first filter

* switched loads
* A unit is a 1-fin pass gate into one fin of NMOS gate on vss and one fin of PMOS gate on vdd,
* and every slot is whole units, since the pass gate's own channel is a good part of the load.
* Small slots weigh more a unit than large ones, so the slots are sized by measured weight, not
* by count: code3 has two slots of 6 units, code2 one of 2 and one of 3, and a segment 22 (the
* last 23).
* With plain binary counts (4, 2 and 8 units) the 7-to-8 and 15-to-16 carries stepped back by up
* to 1.1 ps at ss.
* Segments 1 to 5 put 12 units on their even stage and 10 on their odd one. With 11 and 11 each
* segment delayed the falling edge about 0.16 ps more than the rising one at tt and ff, so the
* high time grew by 1.35 ps over the codes. A moved unit takes out 0.16 ps at tt but 0.13 ps at
* ss, where a segment added only 0.07 ps, so segment 6 keeps 11 and 11 to leave tt, ss and ff
* about equally off. Segment 7 has 13 and 10, one unit more than the others. It sits in front of
* the unloaded output stages, and with 22 units its carry stepped only 0.16 ps at ss.
* Gate capacitance rises from ss to ff while the drive falls, so the range moves far less over
* the corners than with drawn capacitors, which follow cscale as well.
* The fine bits come first, each split between an even and an odd stage so that rising and
* falling edges carry nearly the same load. The segments follow in pairs of stages, in decode order,
* so every segment turns on behind a loaded stage and in front of an empty one.
Ntn1 s1 g_bit3 p1 vss nmos_lvt l=20n nfin=6 $ 6 fins, one a unit
Ntp1 s1 gb_bit3 p1 vdd pmos_lvt l=20n nfin=6 $ matches Ntn1
Ncn1 vss p1 vss vss nmos_lvt l=20n nfin=6 $ 6 units, bit3
Ncp1 vdd p1 vdd vdd pmos_lvt l=20n nfin=6 $ matches Ncn1
Ntn2 s2 g_bit2 p2 vss nmos_lvt l=20n nfin=2 $ 2 fins, one a unit
Ntp2 s2 gb_bit2 p2 vdd pmos_lvt l=20n nfin=2 $ matches Ntn2
Ncn2 vss p2 vss vss nmos_lvt l=20n nfin=2 $ 2 units, bit2
Ncp2 vdd p2 vdd vdd pmos_lvt l=20n nfin=2 $ matches Ncn2
Ntn3 s3 g_bit1 p3 vss nmos_lvt l=20n nfin=1 $ 1 fin: the pass gate alone is about half a unit's delay
Ntp3 s3 gb_bit1 p3 vdd pmos_lvt l=20n nfin=1 $ matches Ntn3
Ncn3 vss p3 vss vss nmos_lvt l=20n nfin=1 $ 1 unit: 1 fin, 23 to 62 aF over the swing (gm/ID table cgg), bit1
Ncp3 vdd p3 vdd vdd pmos_lvt l=20n nfin=1 $ matches Ncn3
Ntn4 s4 g_bit3 p4 vss nmos_lvt l=20n nfin=6 $ as Ntn1
Ntp4 s4 gb_bit3 p4 vdd pmos_lvt l=20n nfin=6 $ as Ntn1
Ncn4 vss p4 vss vss nmos_lvt l=20n nfin=6 $ 6 units, bit3
Ncp4 vdd p4 vdd vdd pmos_lvt l=20n nfin=6 $ matches Ncn4
Ntn5 s5 g_bit2 p5 vss nmos_lvt l=20n nfin=3 $ 3 fins, one a unit
Ntp5 s5 gb_bit2 p5 vdd pmos_lvt l=20n nfin=3 $ matches Ntn5
Ncn5 vss p5 vss vss nmos_lvt l=20n nfin=3 $ 3 units, bit2
Ncp5 vdd p5 vdd vdd pmos_lvt l=20n nfin=3 $ matches Ncn5
Ntn6 s6 g_bit1 p6 vss nmos_lvt l=20n nfin=1 $ as the first 1-unit slot
Ntp6 s6 gb_bit1 p6 vdd pmos_lvt l=20n nfin=1 $ as the first 1-unit slot
Ncn6 vss p6 vss vss nmos_lvt l=20n nfin=1 $ 1 unit, bit1
Ncp6 vdd p6 vdd vdd pmos_lvt l=20n nfin=1 $ matches Ncn6
Ntn7 s7 g_bit0 p7 vss nmos_lvt l=20n nfin=1 $ as the first 1-unit slot
Ntp7 s7 gb_bit0 p7 vdd pmos_lvt l=20n nfin=1 $ as the first 1-unit slot
Ncn7 vss p7 vss vss nmos_lvt l=20n nfin=1 $ 1 unit, bit0
Ncp7 vdd p7 vdd vdd pmos_lvt l=20n nfin=1 $ matches Ncn7
Ntn10 s10 g_seg1 p10 vss nmos_lvt l=20n nfin=12 $ 12 fins, one a unit
Ntp10 s10 gb_seg1 p10 vdd pmos_lvt l=20n nfin=12 $ matches Ntn10
Ncn10 vss p10 vss vss nmos_lvt l=20n nfin=12 $ 12 units, seg1
Ncp10 vdd p10 vdd vdd pmos_lvt l=20n nfin=12 $ matches Ncn10
Ntn11 s11 g_seg1 p11 vss nmos_lvt l=20n nfin=10 $ 10 fins, one a unit
Ntp11 s11 gb_seg1 p11 vdd pmos_lvt l=20n nfin=10 $ matches Ntn11
Ncn11 vss p11 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg1
Ncp11 vdd p11 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn11
Ntn12 s12 g_seg2 p12 vss nmos_lvt l=20n nfin=12 $ as the first even slot
Ntp12 s12 gb_seg2 p12 vdd pmos_lvt l=20n nfin=12 $ matches Ntn12
Ncn12 vss p12 vss vss nmos_lvt l=20n nfin=12 $ 12 units, seg2
Ncp12 vdd p12 vdd vdd pmos_lvt l=20n nfin=12 $ matches Ncn12
Ntn13 s13 g_seg2 p13 vss nmos_lvt l=20n nfin=10 $ as the first odd slot
Ntp13 s13 gb_seg2 p13 vdd pmos_lvt l=20n nfin=10 $ matches Ntn13
Ncn13 vss p13 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg2
Ncp13 vdd p13 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn13
Ntn14 s14 g_seg3 p14 vss nmos_lvt l=20n nfin=12 $ as the first even slot
Ntp14 s14 gb_seg3 p14 vdd pmos_lvt l=20n nfin=12 $ matches Ntn14
Ncn14 vss p14 vss vss nmos_lvt l=20n nfin=12 $ 12 units, seg3
Ncp14 vdd p14 vdd vdd pmos_lvt l=20n nfin=12 $ matches Ncn14
Ntn15 s15 g_seg3 p15 vss nmos_lvt l=20n nfin=10 $ as the first odd slot
Ntp15 s15 gb_seg3 p15 vdd pmos_lvt l=20n nfin=10 $ matches Ntn15
Ncn15 vss p15 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg3
Ncp15 vdd p15 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn15
Ntn16 s16 g_seg4 p16 vss nmos_lvt l=20n nfin=12 $ as the first even slot
Ntp16 s16 gb_seg4 p16 vdd pmos_lvt l=20n nfin=12 $ matches Ntn16
Ncn16 vss p16 vss vss nmos_lvt l=20n nfin=12 $ 12 units, seg4
Ncp16 vdd p16 vdd vdd pmos_lvt l=20n nfin=12 $ matches Ncn16
Ntn17 s17 g_seg4 p17 vss nmos_lvt l=20n nfin=10 $ as the first odd slot
Ntp17 s17 gb_seg4 p17 vdd pmos_lvt l=20n nfin=10 $ matches Ntn17
Ncn17 vss p17 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg4
Ncp17 vdd p17 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn17
Ntn18 s18 g_seg5 p18 vss nmos_lvt l=20n nfin=12 $ as the first even slot
Ntp18 s18 gb_seg5 p18 vdd pmos_lvt l=20n nfin=12 $ matches Ntn18
Ncn18 vss p18 vss vss nmos_lvt l=20n nfin=12 $ 12 units, seg5
Ncp18 vdd p18 vdd vdd pmos_lvt l=20n nfin=12 $ matches Ncn18
Ntn19 s19 g_seg5 p19 vss nmos_lvt l=20n nfin=10 $ as the first odd slot
Ntp19 s19 gb_seg5 p19 vdd pmos_lvt l=20n nfin=10 $ matches Ntn19
Ncn19 vss p19 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg5
Ncp19 vdd p19 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn19
Ntn20 s20 g_seg6 p20 vss nmos_lvt l=20n nfin=11 $ 11 fins, one a unit
Ntp20 s20 gb_seg6 p20 vdd pmos_lvt l=20n nfin=11 $ matches Ntn20
Ncn20 vss p20 vss vss nmos_lvt l=20n nfin=11 $ 11 units, seg6
Ncp20 vdd p20 vdd vdd pmos_lvt l=20n nfin=11 $ matches Ncn20
Ntn21 s21 g_seg6 p21 vss nmos_lvt l=20n nfin=11 $ 11 fins, one a unit
Ntp21 s21 gb_seg6 p21 vdd pmos_lvt l=20n nfin=11 $ matches Ntn21
Ncn21 vss p21 vss vss nmos_lvt l=20n nfin=11 $ 11 units, seg6
Ncp21 vdd p21 vdd vdd pmos_lvt l=20n nfin=11 $ matches Ncn21
Ntn22 s22 g_seg7 p22 vss nmos_lvt l=20n nfin=13 $ 13 fins, one a unit
Ntp22 s22 gb_seg7 p22 vdd pmos_lvt l=20n nfin=13 $ matches Ntn22
Ncn22 vss p22 vss vss nmos_lvt l=20n nfin=13 $ 13 units, seg7
Ncp22 vdd p22 vdd vdd pmos_lvt l=20n nfin=13 $ matches Ncn22
Ntn23 s23 g_seg7 p23 vss nmos_lvt l=20n nfin=10 $ 10 fins, one a unit
Ntp23 s23 gb_seg7 p23 vdd pmos_lvt l=20n nfin=10 $ matches Ntn23
Ncn23 vss p23 vss vss nmos_lvt l=20n nfin=10 $ 10 units, seg7
Ncp23 vdd p23 vdd vdd pmos_lvt l=20n nfin=10 $ matches Ncn23

* always-on slot in front of segment 1, so that segment sees the same loaded stage before it
* as the others do
Ntn9 s9 vdd p9 vss nmos_lvt l=20n nfin=11 $ as a segment slot, held on
Ntp9 s9 vss p9 vdd pmos_lvt l=20n nfin=11 $ as Ntn9
Ncn9 vss p9 vss vss nmos_lvt l=20n nfin=11 $ as a segment slot
Ncp9 vdd p9 vdd vdd pmos_lvt l=20n nfin=11 $ matches Ncn9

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
Cw_s16 s16 vss {0.15e-15*wscale}
Cw_s17 s17 vss {0.15e-15*wscale}
Cw_s18 s18 vss {0.15e-15*wscale}
Cw_s19 s19 vss {0.15e-15*wscale}
Cw_s20 s20 vss {0.15e-15*wscale}
Cw_s21 s21 vss {0.15e-15*wscale}
Cw_s22 s22 vss {0.15e-15*wscale}
Cw_s23 s23 vss {0.15e-15*wscale}
Cw_s24 s24 vss {0.15e-15*wscale}
Cw_s25 s25 vss {0.15e-15*wscale}
Cw_b1 b1 vss {0.15e-15*wscale}
Cw_p1 p1 vss {0.15e-15*wscale}
Cw_p2 p2 vss {0.15e-15*wscale}
Cw_p3 p3 vss {0.15e-15*wscale}
Cw_p4 p4 vss {0.15e-15*wscale}
Cw_p5 p5 vss {0.15e-15*wscale}
Cw_p6 p6 vss {0.15e-15*wscale}
Cw_p7 p7 vss {0.15e-15*wscale}
Cw_p9 p9 vss {0.15e-15*wscale}
Cw_p10 p10 vss {0.15e-15*wscale}
Cw_p11 p11 vss {0.15e-15*wscale}
Cw_p12 p12 vss {0.15e-15*wscale}
Cw_p13 p13 vss {0.15e-15*wscale}
Cw_p14 p14 vss {0.15e-15*wscale}
Cw_p15 p15 vss {0.15e-15*wscale}
Cw_p16 p16 vss {0.15e-15*wscale}
Cw_p17 p17 vss {0.15e-15*wscale}
Cw_p18 p18 vss {0.15e-15*wscale}
Cw_p19 p19 vss {0.15e-15*wscale}
Cw_p20 p20 vss {0.15e-15*wscale}
Cw_p21 p21 vss {0.15e-15*wscale}
Cw_p22 p22 vss {0.15e-15*wscale}
Cw_p23 p23 vss {0.15e-15*wscale}
Cw_tb1x tb1x vss {0.15e-15*wscale}
Cw_tb1y tb1y vss {0.15e-15*wscale}
Cw_tb1 tb1 vss {0.15e-15*wscale}
Cw_t1 t1 vss {0.15e-15*wscale}
Cw_tb2x tb2x vss {0.15e-15*wscale}
Cw_tb2 tb2 vss {0.15e-15*wscale}
Cw_t2 t2 vss {0.15e-15*wscale}
Cw_tb3x tb3x vss {0.15e-15*wscale}
Cw_tb3y tb3y vss {0.15e-15*wscale}
Cw_tb3 tb3 vss {0.15e-15*wscale}
Cw_t3 t3 vss {0.15e-15*wscale}
Cw_tb4 tb4 vss {0.15e-15*wscale}
Cw_t4 t4 vss {0.15e-15*wscale}
Cw_tb5x tb5x vss {0.15e-15*wscale}
Cw_tb5y tb5y vss {0.15e-15*wscale}
Cw_tb5 tb5 vss {0.15e-15*wscale}
Cw_t5 t5 vss {0.15e-15*wscale}
Cw_tb6x tb6x vss {0.15e-15*wscale}
Cw_tb6 tb6 vss {0.15e-15*wscale}
Cw_t6 t6 vss {0.15e-15*wscale}
Cw_tb7x tb7x vss {0.15e-15*wscale}
Cw_tb7y tb7y vss {0.15e-15*wscale}
Cw_tb7 tb7 vss {0.15e-15*wscale}
Cw_t7 t7 vss {0.15e-15*wscale}
Cw_codeb3 codeb3 vss {0.15e-15*wscale}
Cw_codeb2 codeb2 vss {0.15e-15*wscale}
Cw_codeb1 codeb1 vss {0.15e-15*wscale}
Cw_codeb0 codeb0 vss {0.15e-15*wscale}
Cw_g_seg1 g_seg1 vss {0.15e-15*wscale}
Cw_gb_seg1 gb_seg1 vss {0.15e-15*wscale}
Cw_g_seg2 g_seg2 vss {0.15e-15*wscale}
Cw_gb_seg2 gb_seg2 vss {0.15e-15*wscale}
Cw_g_seg3 g_seg3 vss {0.15e-15*wscale}
Cw_gb_seg3 gb_seg3 vss {0.15e-15*wscale}
Cw_g_seg4 g_seg4 vss {0.15e-15*wscale}
Cw_gb_seg4 gb_seg4 vss {0.15e-15*wscale}
Cw_g_seg5 g_seg5 vss {0.15e-15*wscale}
Cw_gb_seg5 gb_seg5 vss {0.15e-15*wscale}
Cw_g_seg6 g_seg6 vss {0.15e-15*wscale}
Cw_gb_seg6 gb_seg6 vss {0.15e-15*wscale}
Cw_g_seg7 g_seg7 vss {0.15e-15*wscale}
Cw_gb_seg7 gb_seg7 vss {0.15e-15*wscale}
Cw_g_bit3 g_bit3 vss {0.15e-15*wscale}
Cw_gb_bit3 gb_bit3 vss {0.15e-15*wscale}
Cw_g_bit2 g_bit2 vss {0.15e-15*wscale}
Cw_gb_bit2 gb_bit2 vss {0.15e-15*wscale}
Cw_g_bit1 g_bit1 vss {0.15e-15*wscale}
Cw_gb_bit1 gb_bit1 vss {0.15e-15*wscale}
Cw_g_bit0 g_bit0 vss {0.15e-15*wscale}
Cw_gb_bit0 gb_bit0 vss {0.15e-15*wscale}
.ends strobe_delay
