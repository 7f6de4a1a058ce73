* serializer: 16:4 latch serializer for one bit plane
.subckt serializer d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk1g25 clk2g5 ck3 ck2 ck1 ck0 q3 q2 q1 q0 vdd vss

* divided clock complements
* 4 fins: 56 fins of clock gates, about 3.3 fF, in 11 ps at tt (inverter table)
Nmn_clk1g25b clk1g25b clk1g25 vss vss nmos_lvt l=20n nfin=4
Nmp_clk1g25b clk1g25b clk1g25 vdd vdd pmos_lvt l=20n nfin=4
* 2 fins: eight 2-fin pass-gate devices, about 1 fF
Nmn_clk2g5b clk2g5b clk2g5 vss vss nmos_lvt l=20n nfin=2
Nmp_clk2g5b clk2g5b clk2g5 vdd vdd pmos_lvt l=20n nfin=2

* first-half load latches, transparent while clk1g25 is low, so the word is taken on its rising edge
* 1 fin: each latch node drives one 2-fin gate and holds for 400 ps within 50 mV of its rail
* at ss and 105 C (serializer droop run)
Nmp_load0_d load0_p d0 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load0_c load0 clk1g25 load0_p vdd pmos_lvt l=20n nfin=1
Nmn_load0_c load0 clk1g25b load0_n vss nmos_lvt l=20n nfin=1
Nmn_load0_d load0_n d0 vss vss nmos_lvt l=20n nfin=1
Nmp_load1_d load1_p d1 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load1_c load1 clk1g25 load1_p vdd pmos_lvt l=20n nfin=1
Nmn_load1_c load1 clk1g25b load1_n vss nmos_lvt l=20n nfin=1
Nmn_load1_d load1_n d1 vss vss nmos_lvt l=20n nfin=1
Nmp_load2_d load2_p d2 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load2_c load2 clk1g25 load2_p vdd pmos_lvt l=20n nfin=1
Nmn_load2_c load2 clk1g25b load2_n vss nmos_lvt l=20n nfin=1
Nmn_load2_d load2_n d2 vss vss nmos_lvt l=20n nfin=1
Nmp_load3_d load3_p d3 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load3_c load3 clk1g25 load3_p vdd pmos_lvt l=20n nfin=1
Nmn_load3_c load3 clk1g25b load3_n vss nmos_lvt l=20n nfin=1
Nmn_load3_d load3_n d3 vss vss nmos_lvt l=20n nfin=1
Nmp_load4_d load4_p d4 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load4_c load4 clk1g25 load4_p vdd pmos_lvt l=20n nfin=1
Nmn_load4_c load4 clk1g25b load4_n vss nmos_lvt l=20n nfin=1
Nmn_load4_d load4_n d4 vss vss nmos_lvt l=20n nfin=1
Nmp_load5_d load5_p d5 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load5_c load5 clk1g25 load5_p vdd pmos_lvt l=20n nfin=1
Nmn_load5_c load5 clk1g25b load5_n vss nmos_lvt l=20n nfin=1
Nmn_load5_d load5_n d5 vss vss nmos_lvt l=20n nfin=1
Nmp_load6_d load6_p d6 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load6_c load6 clk1g25 load6_p vdd pmos_lvt l=20n nfin=1
Nmn_load6_c load6 clk1g25b load6_n vss nmos_lvt l=20n nfin=1
Nmn_load6_d load6_n d6 vss vss nmos_lvt l=20n nfin=1
Nmp_load7_d load7_p d7 vdd vdd pmos_lvt l=20n nfin=1
Nmp_load7_c load7 clk1g25 load7_p vdd pmos_lvt l=20n nfin=1
Nmn_load7_c load7 clk1g25b load7_n vss nmos_lvt l=20n nfin=1
Nmn_load7_d load7_n d7 vss vss nmos_lvt l=20n nfin=1

* second-half load, pass gates open while clk1g25 is low
* The pass gate comes first and the latch second. In the other order the pass gate joined an
* undriven latch node to its own, and the two shared their charge.
* 1 fin: one 1-fin latch input to charge from the logic's driver
Nmn_take8 d8 clk1g25b take8 vss nmos_lvt l=20n nfin=1
Nmp_take8 d8 clk1g25 take8 vdd pmos_lvt l=20n nfin=1
Nmn_take9 d9 clk1g25b take9 vss nmos_lvt l=20n nfin=1
Nmp_take9 d9 clk1g25 take9 vdd pmos_lvt l=20n nfin=1
Nmn_take10 d10 clk1g25b take10 vss nmos_lvt l=20n nfin=1
Nmp_take10 d10 clk1g25 take10 vdd pmos_lvt l=20n nfin=1
Nmn_take11 d11 clk1g25b take11 vss nmos_lvt l=20n nfin=1
Nmp_take11 d11 clk1g25 take11 vdd pmos_lvt l=20n nfin=1
Nmn_take12 d12 clk1g25b take12 vss nmos_lvt l=20n nfin=1
Nmp_take12 d12 clk1g25 take12 vdd pmos_lvt l=20n nfin=1
Nmn_take13 d13 clk1g25b take13 vss nmos_lvt l=20n nfin=1
Nmp_take13 d13 clk1g25 take13 vdd pmos_lvt l=20n nfin=1
Nmn_take14 d14 clk1g25b take14 vss nmos_lvt l=20n nfin=1
Nmp_take14 d14 clk1g25 take14 vdd pmos_lvt l=20n nfin=1
Nmn_take15 d15 clk1g25b take15 vss nmos_lvt l=20n nfin=1
Nmp_take15 d15 clk1g25 take15 vdd pmos_lvt l=20n nfin=1

* second-half hold latches, transparent while clk1g25 is high
* 1 fin, as the first-half load latches
Nmp_hold8_d hold8_p take8 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold8_c hold8 clk1g25b hold8_p vdd pmos_lvt l=20n nfin=1
Nmn_hold8_c hold8 clk1g25 hold8_n vss nmos_lvt l=20n nfin=1
Nmn_hold8_d hold8_n take8 vss vss nmos_lvt l=20n nfin=1
Nmp_hold9_d hold9_p take9 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold9_c hold9 clk1g25b hold9_p vdd pmos_lvt l=20n nfin=1
Nmn_hold9_c hold9 clk1g25 hold9_n vss nmos_lvt l=20n nfin=1
Nmn_hold9_d hold9_n take9 vss vss nmos_lvt l=20n nfin=1
Nmp_hold10_d hold10_p take10 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold10_c hold10 clk1g25b hold10_p vdd pmos_lvt l=20n nfin=1
Nmn_hold10_c hold10 clk1g25 hold10_n vss nmos_lvt l=20n nfin=1
Nmn_hold10_d hold10_n take10 vss vss nmos_lvt l=20n nfin=1
Nmp_hold11_d hold11_p take11 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold11_c hold11 clk1g25b hold11_p vdd pmos_lvt l=20n nfin=1
Nmn_hold11_c hold11 clk1g25 hold11_n vss nmos_lvt l=20n nfin=1
Nmn_hold11_d hold11_n take11 vss vss nmos_lvt l=20n nfin=1
Nmp_hold12_d hold12_p take12 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold12_c hold12 clk1g25b hold12_p vdd pmos_lvt l=20n nfin=1
Nmn_hold12_c hold12 clk1g25 hold12_n vss nmos_lvt l=20n nfin=1
Nmn_hold12_d hold12_n take12 vss vss nmos_lvt l=20n nfin=1
Nmp_hold13_d hold13_p take13 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold13_c hold13 clk1g25b hold13_p vdd pmos_lvt l=20n nfin=1
Nmn_hold13_c hold13 clk1g25 hold13_n vss nmos_lvt l=20n nfin=1
Nmn_hold13_d hold13_n take13 vss vss nmos_lvt l=20n nfin=1
Nmp_hold14_d hold14_p take14 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold14_c hold14 clk1g25b hold14_p vdd pmos_lvt l=20n nfin=1
Nmn_hold14_c hold14 clk1g25 hold14_n vss nmos_lvt l=20n nfin=1
Nmn_hold14_d hold14_n take14 vss vss nmos_lvt l=20n nfin=1
Nmp_hold15_d hold15_p take15 vdd vdd pmos_lvt l=20n nfin=1
Nmp_hold15_c hold15 clk1g25b hold15_p vdd pmos_lvt l=20n nfin=1
Nmn_hold15_c hold15 clk1g25 hold15_n vss nmos_lvt l=20n nfin=1
Nmn_hold15_d hold15_n take15 vss vss nmos_lvt l=20n nfin=1

* 16:8 stage, first half while clk1g25 is high, second half while it is low
* 2 fins: each half node carries two drains, a pass gate and a wire, about 0.6 fF
Nmp_half0_ad half0_ap load0 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half0_ac half0 clk1g25b half0_ap vdd pmos_lvt l=20n nfin=2
Nmn_half0_ac half0 clk1g25 half0_an vss nmos_lvt l=20n nfin=2
Nmn_half0_ad half0_an load0 vss vss nmos_lvt l=20n nfin=2
Nmp_half0_bd half0_bp hold8 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half0_bc half0 clk1g25 half0_bp vdd pmos_lvt l=20n nfin=2
Nmn_half0_bc half0 clk1g25b half0_bn vss nmos_lvt l=20n nfin=2
Nmn_half0_bd half0_bn hold8 vss vss nmos_lvt l=20n nfin=2
Nmp_half1_ad half1_ap load1 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half1_ac half1 clk1g25b half1_ap vdd pmos_lvt l=20n nfin=2
Nmn_half1_ac half1 clk1g25 half1_an vss nmos_lvt l=20n nfin=2
Nmn_half1_ad half1_an load1 vss vss nmos_lvt l=20n nfin=2
Nmp_half1_bd half1_bp hold9 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half1_bc half1 clk1g25 half1_bp vdd pmos_lvt l=20n nfin=2
Nmn_half1_bc half1 clk1g25b half1_bn vss nmos_lvt l=20n nfin=2
Nmn_half1_bd half1_bn hold9 vss vss nmos_lvt l=20n nfin=2
Nmp_half2_ad half2_ap load2 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half2_ac half2 clk1g25b half2_ap vdd pmos_lvt l=20n nfin=2
Nmn_half2_ac half2 clk1g25 half2_an vss nmos_lvt l=20n nfin=2
Nmn_half2_ad half2_an load2 vss vss nmos_lvt l=20n nfin=2
Nmp_half2_bd half2_bp hold10 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half2_bc half2 clk1g25 half2_bp vdd pmos_lvt l=20n nfin=2
Nmn_half2_bc half2 clk1g25b half2_bn vss nmos_lvt l=20n nfin=2
Nmn_half2_bd half2_bn hold10 vss vss nmos_lvt l=20n nfin=2
Nmp_half3_ad half3_ap load3 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half3_ac half3 clk1g25b half3_ap vdd pmos_lvt l=20n nfin=2
Nmn_half3_ac half3 clk1g25 half3_an vss nmos_lvt l=20n nfin=2
Nmn_half3_ad half3_an load3 vss vss nmos_lvt l=20n nfin=2
Nmp_half3_bd half3_bp hold11 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half3_bc half3 clk1g25 half3_bp vdd pmos_lvt l=20n nfin=2
Nmn_half3_bc half3 clk1g25b half3_bn vss nmos_lvt l=20n nfin=2
Nmn_half3_bd half3_bn hold11 vss vss nmos_lvt l=20n nfin=2
Nmp_half4_ad half4_ap load4 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half4_ac half4 clk1g25b half4_ap vdd pmos_lvt l=20n nfin=2
Nmn_half4_ac half4 clk1g25 half4_an vss nmos_lvt l=20n nfin=2
Nmn_half4_ad half4_an load4 vss vss nmos_lvt l=20n nfin=2
Nmp_half4_bd half4_bp hold12 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half4_bc half4 clk1g25 half4_bp vdd pmos_lvt l=20n nfin=2
Nmn_half4_bc half4 clk1g25b half4_bn vss nmos_lvt l=20n nfin=2
Nmn_half4_bd half4_bn hold12 vss vss nmos_lvt l=20n nfin=2
Nmp_half5_ad half5_ap load5 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half5_ac half5 clk1g25b half5_ap vdd pmos_lvt l=20n nfin=2
Nmn_half5_ac half5 clk1g25 half5_an vss nmos_lvt l=20n nfin=2
Nmn_half5_ad half5_an load5 vss vss nmos_lvt l=20n nfin=2
Nmp_half5_bd half5_bp hold13 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half5_bc half5 clk1g25 half5_bp vdd pmos_lvt l=20n nfin=2
Nmn_half5_bc half5 clk1g25b half5_bn vss nmos_lvt l=20n nfin=2
Nmn_half5_bd half5_bn hold13 vss vss nmos_lvt l=20n nfin=2
Nmp_half6_ad half6_ap load6 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half6_ac half6 clk1g25b half6_ap vdd pmos_lvt l=20n nfin=2
Nmn_half6_ac half6 clk1g25 half6_an vss nmos_lvt l=20n nfin=2
Nmn_half6_ad half6_an load6 vss vss nmos_lvt l=20n nfin=2
Nmp_half6_bd half6_bp hold14 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half6_bc half6 clk1g25 half6_bp vdd pmos_lvt l=20n nfin=2
Nmn_half6_bc half6 clk1g25b half6_bn vss nmos_lvt l=20n nfin=2
Nmn_half6_bd half6_bn hold14 vss vss nmos_lvt l=20n nfin=2
Nmp_half7_ad half7_ap load7 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half7_ac half7 clk1g25b half7_ap vdd pmos_lvt l=20n nfin=2
Nmn_half7_ac half7 clk1g25 half7_an vss nmos_lvt l=20n nfin=2
Nmn_half7_ad half7_an load7 vss vss nmos_lvt l=20n nfin=2
Nmp_half7_bd half7_bp hold15 vdd vdd pmos_lvt l=20n nfin=2
Nmp_half7_bc half7 clk1g25 half7_bp vdd pmos_lvt l=20n nfin=2
Nmn_half7_bc half7 clk1g25b half7_bn vss nmos_lvt l=20n nfin=2
Nmn_half7_bd half7_bn hold15 vss vss nmos_lvt l=20n nfin=2

* 8:4 stage, half<j> while clk2g5 is high, half<j+4> while it is low
* 2 fins: the pass gate adds about 3 ps into the slot latches at tt (ron table)
Nmn_quarter0_a half0 clk2g5 quarter0 vss nmos_lvt l=20n nfin=2
Nmp_quarter0_a half0 clk2g5b quarter0 vdd pmos_lvt l=20n nfin=2
Nmn_quarter0_b half4 clk2g5b quarter0 vss nmos_lvt l=20n nfin=2
Nmp_quarter0_b half4 clk2g5 quarter0 vdd pmos_lvt l=20n nfin=2
Nmn_quarter1_a half1 clk2g5 quarter1 vss nmos_lvt l=20n nfin=2
Nmp_quarter1_a half1 clk2g5b quarter1 vdd pmos_lvt l=20n nfin=2
Nmn_quarter1_b half5 clk2g5b quarter1 vss nmos_lvt l=20n nfin=2
Nmp_quarter1_b half5 clk2g5 quarter1 vdd pmos_lvt l=20n nfin=2
Nmn_quarter2_a half2 clk2g5 quarter2 vss nmos_lvt l=20n nfin=2
Nmp_quarter2_a half2 clk2g5b quarter2 vdd pmos_lvt l=20n nfin=2
Nmn_quarter2_b half6 clk2g5b quarter2 vss nmos_lvt l=20n nfin=2
Nmp_quarter2_b half6 clk2g5 quarter2 vdd pmos_lvt l=20n nfin=2
Nmn_quarter3_a half3 clk2g5 quarter3 vss nmos_lvt l=20n nfin=2
Nmp_quarter3_a half3 clk2g5b quarter3 vdd pmos_lvt l=20n nfin=2
Nmn_quarter3_b half7 clk2g5b quarter3 vss nmos_lvt l=20n nfin=2
Nmp_quarter3_b half7 clk2g5 quarter3 vdd pmos_lvt l=20n nfin=2

* slot alignment
* The divided clocks leave the divider on a falling edge of ck0, so the quarter nodes change
* 140 to 160 ps after a ck0 rising edge. Every quarter node is sampled on the next rising edge
* of ck1, near the middle of its 200 ps window at every corner. Each q<i> then changes at least
* 55 ps away from its retimer edge on ck<i+2> (lane bench). ck0 and ck2 are not used.

* slot 0, one latch open while ck3 is high and ck1 low
* 2 fins: about 1.3 fF of port wire and retimer input in 8 ps at tt (inverter table)
Nmp_slot0_d slot0_p quarter0 vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot0_c slot0_l ck1 slot0_p vdd pmos_lvt l=20n nfin=2
Nmn_slot0_c slot0_l ck3 slot0_n vss nmos_lvt l=20n nfin=2
Nmn_slot0_d slot0_n quarter0 vss vss nmos_lvt l=20n nfin=2
* 2 fins: restores the polarity and drives the port
Nmn_slot0_out q0 slot0_l vss vss nmos_lvt l=20n nfin=2
Nmp_slot0_out q0 slot0_l vdd vdd pmos_lvt l=20n nfin=2

* slot 1, flip-flop on the rising edge of ck1
* 2 fins, as slot 0
Nmp_slot1_master_d slot1_master_p quarter1 vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot1_master_c slot1_m ck1 slot1_master_p vdd pmos_lvt l=20n nfin=2
Nmn_slot1_master_c slot1_m ck3 slot1_master_n vss nmos_lvt l=20n nfin=2
Nmn_slot1_master_d slot1_master_n quarter1 vss vss nmos_lvt l=20n nfin=2
Nmp_slot1_slave_d slot1_slave_p slot1_m vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot1_slave_c q1 ck3 slot1_slave_p vdd pmos_lvt l=20n nfin=2
Nmn_slot1_slave_c q1 ck1 slot1_slave_n vss nmos_lvt l=20n nfin=2
Nmn_slot1_slave_d slot1_slave_n slot1_m vss vss nmos_lvt l=20n nfin=2

* slot 2, flip-flop on the rising edge of ck1
* 2 fins, as slot 0
Nmp_slot2_master_d slot2_master_p quarter2 vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot2_master_c slot2_m ck1 slot2_master_p vdd pmos_lvt l=20n nfin=2
Nmn_slot2_master_c slot2_m ck3 slot2_master_n vss nmos_lvt l=20n nfin=2
Nmn_slot2_master_d slot2_master_n quarter2 vss vss nmos_lvt l=20n nfin=2
Nmp_slot2_slave_d slot2_slave_p slot2_m vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot2_slave_c q2 ck3 slot2_slave_p vdd pmos_lvt l=20n nfin=2
Nmn_slot2_slave_c q2 ck1 slot2_slave_n vss nmos_lvt l=20n nfin=2
Nmn_slot2_slave_d slot2_slave_n slot2_m vss vss nmos_lvt l=20n nfin=2

* slot 3, flip-flop on ck1 and one more latch open while ck3 is high
* 2 fins, as slot 0
Nmp_slot3_master_d slot3_master_p quarter3 vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot3_master_c slot3_m ck1 slot3_master_p vdd pmos_lvt l=20n nfin=2
Nmn_slot3_master_c slot3_m ck3 slot3_master_n vss nmos_lvt l=20n nfin=2
Nmn_slot3_master_d slot3_master_n quarter3 vss vss nmos_lvt l=20n nfin=2
Nmp_slot3_slave_d slot3_slave_p slot3_m vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot3_slave_c slot3_s ck3 slot3_slave_p vdd pmos_lvt l=20n nfin=2
Nmn_slot3_slave_c slot3_s ck1 slot3_slave_n vss nmos_lvt l=20n nfin=2
Nmn_slot3_slave_d slot3_slave_n slot3_m vss vss nmos_lvt l=20n nfin=2
Nmp_slot3_late_d slot3_late_p slot3_s vdd vdd pmos_lvt l=20n nfin=2
Nmp_slot3_late_c slot3_l ck1 slot3_late_p vdd pmos_lvt l=20n nfin=2
Nmn_slot3_late_c slot3_l ck3 slot3_late_n vss nmos_lvt l=20n nfin=2
Nmn_slot3_late_d slot3_late_n slot3_s vss vss nmos_lvt l=20n nfin=2
* 2 fins, as the slot 0 output
Nmn_slot3_out q3 slot3_l vss vss nmos_lvt l=20n nfin=2
Nmp_slot3_out q3 slot3_l vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_clk1g25b clk1g25b vss {0.15e-15*wscale}
Cw_clk2g5b clk2g5b vss {0.15e-15*wscale}
Cw_load0_p load0_p vss {0.15e-15*wscale}
Cw_load0 load0 vss {0.15e-15*wscale}
Cw_load0_n load0_n vss {0.15e-15*wscale}
Cw_load1_p load1_p vss {0.15e-15*wscale}
Cw_load1 load1 vss {0.15e-15*wscale}
Cw_load1_n load1_n vss {0.15e-15*wscale}
Cw_load2_p load2_p vss {0.15e-15*wscale}
Cw_load2 load2 vss {0.15e-15*wscale}
Cw_load2_n load2_n vss {0.15e-15*wscale}
Cw_load3_p load3_p vss {0.15e-15*wscale}
Cw_load3 load3 vss {0.15e-15*wscale}
Cw_load3_n load3_n vss {0.15e-15*wscale}
Cw_load4_p load4_p vss {0.15e-15*wscale}
Cw_load4 load4 vss {0.15e-15*wscale}
Cw_load4_n load4_n vss {0.15e-15*wscale}
Cw_load5_p load5_p vss {0.15e-15*wscale}
Cw_load5 load5 vss {0.15e-15*wscale}
Cw_load5_n load5_n vss {0.15e-15*wscale}
Cw_load6_p load6_p vss {0.15e-15*wscale}
Cw_load6 load6 vss {0.15e-15*wscale}
Cw_load6_n load6_n vss {0.15e-15*wscale}
Cw_load7_p load7_p vss {0.15e-15*wscale}
Cw_load7 load7 vss {0.15e-15*wscale}
Cw_load7_n load7_n vss {0.15e-15*wscale}
Cw_take8 take8 vss {0.15e-15*wscale}
Cw_take9 take9 vss {0.15e-15*wscale}
Cw_take10 take10 vss {0.15e-15*wscale}
Cw_take11 take11 vss {0.15e-15*wscale}
Cw_take12 take12 vss {0.15e-15*wscale}
Cw_take13 take13 vss {0.15e-15*wscale}
Cw_take14 take14 vss {0.15e-15*wscale}
Cw_take15 take15 vss {0.15e-15*wscale}
Cw_hold8_p hold8_p vss {0.15e-15*wscale}
Cw_hold8 hold8 vss {0.15e-15*wscale}
Cw_hold8_n hold8_n vss {0.15e-15*wscale}
Cw_hold9_p hold9_p vss {0.15e-15*wscale}
Cw_hold9 hold9 vss {0.15e-15*wscale}
Cw_hold9_n hold9_n vss {0.15e-15*wscale}
Cw_hold10_p hold10_p vss {0.15e-15*wscale}
Cw_hold10 hold10 vss {0.15e-15*wscale}
Cw_hold10_n hold10_n vss {0.15e-15*wscale}
Cw_hold11_p hold11_p vss {0.15e-15*wscale}
Cw_hold11 hold11 vss {0.15e-15*wscale}
Cw_hold11_n hold11_n vss {0.15e-15*wscale}
Cw_hold12_p hold12_p vss {0.15e-15*wscale}
Cw_hold12 hold12 vss {0.15e-15*wscale}
Cw_hold12_n hold12_n vss {0.15e-15*wscale}
Cw_hold13_p hold13_p vss {0.15e-15*wscale}
Cw_hold13 hold13 vss {0.15e-15*wscale}
Cw_hold13_n hold13_n vss {0.15e-15*wscale}
Cw_hold14_p hold14_p vss {0.15e-15*wscale}
Cw_hold14 hold14 vss {0.15e-15*wscale}
Cw_hold14_n hold14_n vss {0.15e-15*wscale}
Cw_hold15_p hold15_p vss {0.15e-15*wscale}
Cw_hold15 hold15 vss {0.15e-15*wscale}
Cw_hold15_n hold15_n vss {0.15e-15*wscale}
Cw_half0_ap half0_ap vss {0.15e-15*wscale}
Cw_half0 half0 vss {0.15e-15*wscale}
Cw_half0_an half0_an vss {0.15e-15*wscale}
Cw_half0_bp half0_bp vss {0.15e-15*wscale}
Cw_half0_bn half0_bn vss {0.15e-15*wscale}
Cw_half1_ap half1_ap vss {0.15e-15*wscale}
Cw_half1 half1 vss {0.15e-15*wscale}
Cw_half1_an half1_an vss {0.15e-15*wscale}
Cw_half1_bp half1_bp vss {0.15e-15*wscale}
Cw_half1_bn half1_bn vss {0.15e-15*wscale}
Cw_half2_ap half2_ap vss {0.15e-15*wscale}
Cw_half2 half2 vss {0.15e-15*wscale}
Cw_half2_an half2_an vss {0.15e-15*wscale}
Cw_half2_bp half2_bp vss {0.15e-15*wscale}
Cw_half2_bn half2_bn vss {0.15e-15*wscale}
Cw_half3_ap half3_ap vss {0.15e-15*wscale}
Cw_half3 half3 vss {0.15e-15*wscale}
Cw_half3_an half3_an vss {0.15e-15*wscale}
Cw_half3_bp half3_bp vss {0.15e-15*wscale}
Cw_half3_bn half3_bn vss {0.15e-15*wscale}
Cw_half4_ap half4_ap vss {0.15e-15*wscale}
Cw_half4 half4 vss {0.15e-15*wscale}
Cw_half4_an half4_an vss {0.15e-15*wscale}
Cw_half4_bp half4_bp vss {0.15e-15*wscale}
Cw_half4_bn half4_bn vss {0.15e-15*wscale}
Cw_half5_ap half5_ap vss {0.15e-15*wscale}
Cw_half5 half5 vss {0.15e-15*wscale}
Cw_half5_an half5_an vss {0.15e-15*wscale}
Cw_half5_bp half5_bp vss {0.15e-15*wscale}
Cw_half5_bn half5_bn vss {0.15e-15*wscale}
Cw_half6_ap half6_ap vss {0.15e-15*wscale}
Cw_half6 half6 vss {0.15e-15*wscale}
Cw_half6_an half6_an vss {0.15e-15*wscale}
Cw_half6_bp half6_bp vss {0.15e-15*wscale}
Cw_half6_bn half6_bn vss {0.15e-15*wscale}
Cw_half7_ap half7_ap vss {0.15e-15*wscale}
Cw_half7 half7 vss {0.15e-15*wscale}
Cw_half7_an half7_an vss {0.15e-15*wscale}
Cw_half7_bp half7_bp vss {0.15e-15*wscale}
Cw_half7_bn half7_bn vss {0.15e-15*wscale}
Cw_quarter0 quarter0 vss {0.15e-15*wscale}
Cw_quarter1 quarter1 vss {0.15e-15*wscale}
Cw_quarter2 quarter2 vss {0.15e-15*wscale}
Cw_quarter3 quarter3 vss {0.15e-15*wscale}
Cw_slot0_p slot0_p vss {0.15e-15*wscale}
Cw_slot0_l slot0_l vss {0.15e-15*wscale}
Cw_slot0_n slot0_n vss {0.15e-15*wscale}
Cw_slot1_master_p slot1_master_p vss {0.15e-15*wscale}
Cw_slot1_m slot1_m vss {0.15e-15*wscale}
Cw_slot1_master_n slot1_master_n vss {0.15e-15*wscale}
Cw_slot1_slave_p slot1_slave_p vss {0.15e-15*wscale}
Cw_slot1_slave_n slot1_slave_n vss {0.15e-15*wscale}
Cw_slot2_master_p slot2_master_p vss {0.15e-15*wscale}
Cw_slot2_m slot2_m vss {0.15e-15*wscale}
Cw_slot2_master_n slot2_master_n vss {0.15e-15*wscale}
Cw_slot2_slave_p slot2_slave_p vss {0.15e-15*wscale}
Cw_slot2_slave_n slot2_slave_n vss {0.15e-15*wscale}
Cw_slot3_master_p slot3_master_p vss {0.15e-15*wscale}
Cw_slot3_m slot3_m vss {0.15e-15*wscale}
Cw_slot3_master_n slot3_master_n vss {0.15e-15*wscale}
Cw_slot3_slave_p slot3_slave_p vss {0.15e-15*wscale}
Cw_slot3_s slot3_s vss {0.15e-15*wscale}
Cw_slot3_slave_n slot3_slave_n vss {0.15e-15*wscale}
Cw_slot3_late_p slot3_late_p vss {0.15e-15*wscale}
Cw_slot3_l slot3_l vss {0.15e-15*wscale}
Cw_slot3_late_n slot3_late_n vss {0.15e-15*wscale}
.ends serializer
