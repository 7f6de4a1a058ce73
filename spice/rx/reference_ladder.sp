* reference_ladder: 64-tap threshold string with three tap selectors

* Two-way PMOS switch, the leaf of every selector
.subckt reference_ladder_select2 tap0 tap1 bit0 bitb0 out vdd vss
* 1 fin: static path into gates only, so on-resistance is free and leakage is least
Nzero out bit0 tap0 vdd pmos_lvt l=20n nfin=1
* 1 fin: matches Nzero
None out bitb0 tap1 vdd pmos_lvt l=20n nfin=1
.ends reference_ladder_select2

.subckt reference_ladder_select4 tap0 tap1 tap2 tap3 bit0 bitb0 bit1 bitb1 out vdd vss
Xlow tap0 tap1 bit0 bitb0 low vdd vss reference_ladder_select2
Xhigh tap2 tap3 bit0 bitb0 high vdd vss reference_ladder_select2
Xtop low high bit1 bitb1 out vdd vss reference_ladder_select2
Cw_low low vss {0.15e-15*wscale}
Cw_high high vss {0.15e-15*wscale}
.ends reference_ladder_select4

.subckt reference_ladder_select8 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bit0 bitb0 bit1
+ bitb1 bit2 bitb2 out vdd vss
Xlow tap0 tap1 tap2 tap3 bit0 bitb0 bit1 bitb1 low vdd vss reference_ladder_select4
Xhigh tap4 tap5 tap6 tap7 bit0 bitb0 bit1 bitb1 high vdd vss reference_ladder_select4
Xtop low high bit2 bitb2 out vdd vss reference_ladder_select2
Cw_low low vss {0.15e-15*wscale}
Cw_high high vss {0.15e-15*wscale}
.ends reference_ladder_select8

.subckt reference_ladder_select16 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 out vdd vss
Xlow tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bit0 bitb0 bit1 bitb1 bit2 bitb2 low vdd vss
+ reference_ladder_select8
Xhigh tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bit0 bitb0 bit1 bitb1 bit2 bitb2 high
+ vdd vss reference_ladder_select8
Xtop low high bit3 bitb3 out vdd vss reference_ladder_select2
Cw_low low vss {0.15e-15*wscale}
Cw_high high vss {0.15e-15*wscale}
.ends reference_ladder_select16

.subckt reference_ladder_select32 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 bit4 bitb4
+ out vdd vss
Xlow tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 low vdd vss reference_ladder_select16
Xhigh tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 high vdd vss reference_ladder_select16
Xtop low high bit4 bitb4 out vdd vss reference_ladder_select2
Cw_low low vss {0.15e-15*wscale}
Cw_high high vss {0.15e-15*wscale}
.ends reference_ladder_select32

.subckt reference_ladder_select64 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40
+ tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3
+ bitb3 bit4 bitb4 bit5 bitb5 out vdd vss
Xlow tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 bit4 bitb4 low vdd vss
+ reference_ladder_select32
Xhigh tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 bit4 bitb4 high vdd vss
+ reference_ladder_select32
Xtop low high bit5 bitb5 out vdd vss reference_ladder_select2
Cw_low low vss {0.15e-15*wscale}
Cw_high high vss {0.15e-15*wscale}
.ends reference_ladder_select64

* Calibration switch: joins the receive pad to one threshold while its slicers are trimmed.
* The slicers all share the pad, so one gate a threshold serves every slicer of it. The
* termination must be off and the pin undriven while cal is high, so that the pad floats to the
* threshold and the slicers see only their own offsets.
.subckt reference_ladder_calibration pad ref cal vdd vss
* 1 fin: static gate drive
Ncal_n cal_b cal vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ncal_p cal_b cal vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: 150 fF of pad settles through a few tens of kohm in a few ns, and off, the gate puts
* about 0.1 fF on the pad
Npass_n pad cal ref vss nmos_lvt l=20n nfin=2
* 2 fins: carries the high thresholds, where the NMOS has no gate drive
Npass_p pad cal_b ref vdd pmos_lvt l=20n nfin=2
Cw_cal_b cal_b vss {0.15e-15*wscale}
.ends reference_ladder_calibration

.subckt reference_ladder code_h5 code_h4 code_h3 code_h2 code_h1 code_h0 code_m5 code_m4
+ code_m3 code_m2 code_m1 code_m0 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 cal_h cal_m
+ cal_l pad vref_h vref_m vref_l vdd vss

* Resistor string
* 100 ohm segments: 128 of them draw 55 uA at tt. Kickback is absorbed by the output
* capacitors, so the string current only has to hold the taps against switch leakage.
Rbottom tap0 vss {6400*rscale}
R0 tap0 tap1 {100*rscale}
R1 tap1 tap2 {100*rscale}
R2 tap2 tap3 {100*rscale}
R3 tap3 tap4 {100*rscale}
R4 tap4 tap5 {100*rscale}
R5 tap5 tap6 {100*rscale}
R6 tap6 tap7 {100*rscale}
R7 tap7 tap8 {100*rscale}
R8 tap8 tap9 {100*rscale}
R9 tap9 tap10 {100*rscale}
R10 tap10 tap11 {100*rscale}
R11 tap11 tap12 {100*rscale}
R12 tap12 tap13 {100*rscale}
R13 tap13 tap14 {100*rscale}
R14 tap14 tap15 {100*rscale}
R15 tap15 tap16 {100*rscale}
R16 tap16 tap17 {100*rscale}
R17 tap17 tap18 {100*rscale}
R18 tap18 tap19 {100*rscale}
R19 tap19 tap20 {100*rscale}
R20 tap20 tap21 {100*rscale}
R21 tap21 tap22 {100*rscale}
R22 tap22 tap23 {100*rscale}
R23 tap23 tap24 {100*rscale}
R24 tap24 tap25 {100*rscale}
R25 tap25 tap26 {100*rscale}
R26 tap26 tap27 {100*rscale}
R27 tap27 tap28 {100*rscale}
R28 tap28 tap29 {100*rscale}
R29 tap29 tap30 {100*rscale}
R30 tap30 tap31 {100*rscale}
R31 tap31 tap32 {100*rscale}
R32 tap32 tap33 {100*rscale}
R33 tap33 tap34 {100*rscale}
R34 tap34 tap35 {100*rscale}
R35 tap35 tap36 {100*rscale}
R36 tap36 tap37 {100*rscale}
R37 tap37 tap38 {100*rscale}
R38 tap38 tap39 {100*rscale}
R39 tap39 tap40 {100*rscale}
R40 tap40 tap41 {100*rscale}
R41 tap41 tap42 {100*rscale}
R42 tap42 tap43 {100*rscale}
R43 tap43 tap44 {100*rscale}
R44 tap44 tap45 {100*rscale}
R45 tap45 tap46 {100*rscale}
R46 tap46 tap47 {100*rscale}
R47 tap47 tap48 {100*rscale}
R48 tap48 tap49 {100*rscale}
R49 tap49 tap50 {100*rscale}
R50 tap50 tap51 {100*rscale}
R51 tap51 tap52 {100*rscale}
R52 tap52 tap53 {100*rscale}
R53 tap53 tap54 {100*rscale}
R54 tap54 tap55 {100*rscale}
R55 tap55 tap56 {100*rscale}
R56 tap56 tap57 {100*rscale}
R57 tap57 tap58 {100*rscale}
R58 tap58 tap59 {100*rscale}
R59 tap59 tap60 {100*rscale}
R60 tap60 tap61 {100*rscale}
R61 tap61 tap62 {100*rscale}
R62 tap62 tap63 {100*rscale}
R63 tap63 vdd {100*rscale}

* Code complements
* 1 fin: static gate drive
Ninv_h0_n codeb_h0 code_h0 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h0_p codeb_h0 code_h0 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h1_n codeb_h1 code_h1 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h1_p codeb_h1 code_h1 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h2_n codeb_h2 code_h2 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h2_p codeb_h2 code_h2 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h3_n codeb_h3 code_h3 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h3_p codeb_h3 code_h3 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h4_n codeb_h4 code_h4 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h4_p codeb_h4 code_h4 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h5_n codeb_h5 code_h5 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_h5_p codeb_h5 code_h5 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m0_n codeb_m0 code_m0 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m0_p codeb_m0 code_m0 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m1_n codeb_m1 code_m1 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m1_p codeb_m1 code_m1 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m2_n codeb_m2 code_m2 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m2_p codeb_m2 code_m2 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m3_n codeb_m3 code_m3 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m3_p codeb_m3 code_m3 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m4_n codeb_m4 code_m4 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m4_p codeb_m4 code_m4 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m5_n codeb_m5 code_m5 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_m5_p codeb_m5 code_m5 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l0_n codeb_l0 code_l0 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l0_p codeb_l0 code_l0 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l1_n codeb_l1 code_l1 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l1_p codeb_l1 code_l1 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l2_n codeb_l2 code_l2 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l2_p codeb_l2 code_l2 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l3_n codeb_l3 code_l3 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l3_p codeb_l3 code_l3 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l4_n codeb_l4 code_l4 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l4_p codeb_l4 code_l4 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l5_n codeb_l5 code_l5 vss vss nmos_lvt l=20n nfin=1
* 1 fin: static gate drive
Ninv_l5_p codeb_l5 code_l5 vdd vdd pmos_lvt l=20n nfin=1

* Tap selectors
Xselect_h tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 code_h0 codeb_h0 code_h1 codeb_h1 code_h2 codeb_h2 code_h3
+ codeb_h3 code_h4 codeb_h4 code_h5 codeb_h5 vref_h vdd vss reference_ladder_select64
Xselect_m tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 code_m0 codeb_m0 code_m1 codeb_m1 code_m2 codeb_m2 code_m3
+ codeb_m3 code_m4 codeb_m4 code_m5 codeb_m5 vref_m vdd vss reference_ladder_select64
Xselect_l tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 code_l0 codeb_l0 code_l1 codeb_l1 code_l2 codeb_l2 code_l3
+ codeb_l3 code_l4 codeb_l4 code_l5 codeb_l5 vref_l vdd vss reference_ladder_select64

* Calibration switches, one a threshold
Xcal_h pad vref_h cal_h vdd vss reference_ladder_calibration
Xcal_m pad vref_m cal_m vdd vss reference_ladder_calibration
Xcal_l pad vref_l cal_l vdd vss reference_ladder_calibration

* Output decoupling
* 4 pF each: the kickback of four slicers leaves under 0.1 mV of ripple on vref. The switch
* tree gives about 100 kohm behind it, so a new code settles in about 2 us.
Cdecouple_h vref_h vss {4e-12*cscale}
Cdecouple_m vref_m vss {4e-12*cscale}
Cdecouple_l vref_l vss {4e-12*cscale}

* Wire loads
Cw_tap0 tap0 vss {0.15e-15*wscale}
Cw_tap1 tap1 vss {0.15e-15*wscale}
Cw_tap2 tap2 vss {0.15e-15*wscale}
Cw_tap3 tap3 vss {0.15e-15*wscale}
Cw_tap4 tap4 vss {0.15e-15*wscale}
Cw_tap5 tap5 vss {0.15e-15*wscale}
Cw_tap6 tap6 vss {0.15e-15*wscale}
Cw_tap7 tap7 vss {0.15e-15*wscale}
Cw_tap8 tap8 vss {0.15e-15*wscale}
Cw_tap9 tap9 vss {0.15e-15*wscale}
Cw_tap10 tap10 vss {0.15e-15*wscale}
Cw_tap11 tap11 vss {0.15e-15*wscale}
Cw_tap12 tap12 vss {0.15e-15*wscale}
Cw_tap13 tap13 vss {0.15e-15*wscale}
Cw_tap14 tap14 vss {0.15e-15*wscale}
Cw_tap15 tap15 vss {0.15e-15*wscale}
Cw_tap16 tap16 vss {0.15e-15*wscale}
Cw_tap17 tap17 vss {0.15e-15*wscale}
Cw_tap18 tap18 vss {0.15e-15*wscale}
Cw_tap19 tap19 vss {0.15e-15*wscale}
Cw_tap20 tap20 vss {0.15e-15*wscale}
Cw_tap21 tap21 vss {0.15e-15*wscale}
Cw_tap22 tap22 vss {0.15e-15*wscale}
Cw_tap23 tap23 vss {0.15e-15*wscale}
Cw_tap24 tap24 vss {0.15e-15*wscale}
Cw_tap25 tap25 vss {0.15e-15*wscale}
Cw_tap26 tap26 vss {0.15e-15*wscale}
Cw_tap27 tap27 vss {0.15e-15*wscale}
Cw_tap28 tap28 vss {0.15e-15*wscale}
Cw_tap29 tap29 vss {0.15e-15*wscale}
Cw_tap30 tap30 vss {0.15e-15*wscale}
Cw_tap31 tap31 vss {0.15e-15*wscale}
Cw_tap32 tap32 vss {0.15e-15*wscale}
Cw_tap33 tap33 vss {0.15e-15*wscale}
Cw_tap34 tap34 vss {0.15e-15*wscale}
Cw_tap35 tap35 vss {0.15e-15*wscale}
Cw_tap36 tap36 vss {0.15e-15*wscale}
Cw_tap37 tap37 vss {0.15e-15*wscale}
Cw_tap38 tap38 vss {0.15e-15*wscale}
Cw_tap39 tap39 vss {0.15e-15*wscale}
Cw_tap40 tap40 vss {0.15e-15*wscale}
Cw_tap41 tap41 vss {0.15e-15*wscale}
Cw_tap42 tap42 vss {0.15e-15*wscale}
Cw_tap43 tap43 vss {0.15e-15*wscale}
Cw_tap44 tap44 vss {0.15e-15*wscale}
Cw_tap45 tap45 vss {0.15e-15*wscale}
Cw_tap46 tap46 vss {0.15e-15*wscale}
Cw_tap47 tap47 vss {0.15e-15*wscale}
Cw_tap48 tap48 vss {0.15e-15*wscale}
Cw_tap49 tap49 vss {0.15e-15*wscale}
Cw_tap50 tap50 vss {0.15e-15*wscale}
Cw_tap51 tap51 vss {0.15e-15*wscale}
Cw_tap52 tap52 vss {0.15e-15*wscale}
Cw_tap53 tap53 vss {0.15e-15*wscale}
Cw_tap54 tap54 vss {0.15e-15*wscale}
Cw_tap55 tap55 vss {0.15e-15*wscale}
Cw_tap56 tap56 vss {0.15e-15*wscale}
Cw_tap57 tap57 vss {0.15e-15*wscale}
Cw_tap58 tap58 vss {0.15e-15*wscale}
Cw_tap59 tap59 vss {0.15e-15*wscale}
Cw_tap60 tap60 vss {0.15e-15*wscale}
Cw_tap61 tap61 vss {0.15e-15*wscale}
Cw_tap62 tap62 vss {0.15e-15*wscale}
Cw_tap63 tap63 vss {0.15e-15*wscale}
Cw_codeb_h0 codeb_h0 vss {0.15e-15*wscale}
Cw_codeb_h1 codeb_h1 vss {0.15e-15*wscale}
Cw_codeb_h2 codeb_h2 vss {0.15e-15*wscale}
Cw_codeb_h3 codeb_h3 vss {0.15e-15*wscale}
Cw_codeb_h4 codeb_h4 vss {0.15e-15*wscale}
Cw_codeb_h5 codeb_h5 vss {0.15e-15*wscale}
Cw_codeb_m0 codeb_m0 vss {0.15e-15*wscale}
Cw_codeb_m1 codeb_m1 vss {0.15e-15*wscale}
Cw_codeb_m2 codeb_m2 vss {0.15e-15*wscale}
Cw_codeb_m3 codeb_m3 vss {0.15e-15*wscale}
Cw_codeb_m4 codeb_m4 vss {0.15e-15*wscale}
Cw_codeb_m5 codeb_m5 vss {0.15e-15*wscale}
Cw_codeb_l0 codeb_l0 vss {0.15e-15*wscale}
Cw_codeb_l1 codeb_l1 vss {0.15e-15*wscale}
Cw_codeb_l2 codeb_l2 vss {0.15e-15*wscale}
Cw_codeb_l3 codeb_l3 vss {0.15e-15*wscale}
Cw_codeb_l4 codeb_l4 vss {0.15e-15*wscale}
Cw_codeb_l5 codeb_l5 vss {0.15e-15*wscale}

.ends reference_ladder
