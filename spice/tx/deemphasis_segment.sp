* deemphasis_segment: seven-slice post-cursor tap of the POD driver
.subckt deemphasis_segment pu_n pd code2 code1 code0 pad vdd vss

* code0, one slice
* The select gates are held by sized buffers because their channels kick the gates
* each time the data devices switch, and a slow recovery shows up as a level tail.
* 16 fins drive the 154 PMOS select fins
Nmn_inv0 code0_n code0 vss vss nmos_lvt l=20n nfin=16
Nmp_inv0 code0_n code0 vdd vdd pmos_lvt l=20n nfin=16
* 16 fins drive the 108 NMOS select fins
Nmn_buf0 select0 code0_n vss vss nmos_lvt l=20n nfin=16
Nmp_buf0 select0 code0_n vdd vdd pmos_lvt l=20n nfin=16

* pull-up
* 560 ohm plus about 145 ohm of the two devices at tt, 6.5 dB at code 7 at ss
Rup0 pad up0 {560*rscale}
* select, twice the data fins so it adds half their resistance
Nmp_sel0 up0 code0_n up_data0 vdd pmos_lvt l=20n nfin=154
* 77 fins a slice, so the seven slices load the predriver like one segment
Nmp_data0 up_data0 pu_n vdd vdd pmos_lvt l=20n nfin=77

* pull-down
* same slice resistance as the pull-up
Rdn0 pad dn0 {560*rscale}
* select, twice the data fins
Nmn_sel0 dn0 select0 dn_data0 vss nmos_lvt l=20n nfin=108
* 54 fins a slice, 378 in all against 380 in a segment
Nmn_data0 dn_data0 pd vss vss nmos_lvt l=20n nfin=54

* code1, two slices
* 24 fins drive the 308 PMOS select fins
Nmn_inv1 code1_n code1 vss vss nmos_lvt l=20n nfin=24
Nmp_inv1 code1_n code1 vdd vdd pmos_lvt l=20n nfin=24
* 24 fins drive the 216 NMOS select fins
Nmn_buf1 select1 code1_n vss vss nmos_lvt l=20n nfin=24
Nmp_buf1 select1 code1_n vdd vdd pmos_lvt l=20n nfin=24

* pull-up
Rup1 pad up1 {280*rscale}
* select, twice the data fins so it adds half their resistance
Nmp_sel1 up1 code1_n up_data1 vdd pmos_lvt l=20n nfin=308
* 77 fins a slice, so the seven slices load the predriver like one segment
Nmp_data1 up_data1 pu_n vdd vdd pmos_lvt l=20n nfin=154

* pull-down
Rdn1 pad dn1 {280*rscale}
* select, twice the data fins
Nmn_sel1 dn1 select1 dn_data1 vss nmos_lvt l=20n nfin=216
* 54 fins a slice, 378 in all against 380 in a segment
Nmn_data1 dn_data1 pd vss vss nmos_lvt l=20n nfin=108

* code2, four slices
* 32 fins drive the 616 PMOS select fins
Nmn_inv2 code2_n code2 vss vss nmos_lvt l=20n nfin=32
Nmp_inv2 code2_n code2 vdd vdd pmos_lvt l=20n nfin=32
* 32 fins drive the 432 NMOS select fins
Nmn_buf2 select2 code2_n vss vss nmos_lvt l=20n nfin=32
Nmp_buf2 select2 code2_n vdd vdd pmos_lvt l=20n nfin=32

* pull-up
Rup2 pad up2 {140*rscale}
* select, twice the data fins so it adds half their resistance
Nmp_sel2 up2 code2_n up_data2 vdd pmos_lvt l=20n nfin=616
* 77 fins a slice, so the seven slices load the predriver like one segment
Nmp_data2 up_data2 pu_n vdd vdd pmos_lvt l=20n nfin=308

* pull-down
Rdn2 pad dn2 {140*rscale}
* select, twice the data fins
Nmn_sel2 dn2 select2 dn_data2 vss nmos_lvt l=20n nfin=432
* 54 fins a slice, 378 in all against 380 in a segment
Nmn_data2 dn_data2 pd vss vss nmos_lvt l=20n nfin=216

* wire loads
Cw_code0_n code0_n vss {0.15e-15*wscale}
Cw_select0 select0 vss {0.15e-15*wscale}
Cw_up0 up0 vss {0.15e-15*wscale}
Cw_up_data0 up_data0 vss {0.15e-15*wscale}
Cw_dn0 dn0 vss {0.15e-15*wscale}
Cw_dn_data0 dn_data0 vss {0.15e-15*wscale}
Cw_code1_n code1_n vss {0.15e-15*wscale}
Cw_select1 select1 vss {0.15e-15*wscale}
Cw_up1 up1 vss {0.15e-15*wscale}
Cw_up_data1 up_data1 vss {0.15e-15*wscale}
Cw_dn1 dn1 vss {0.15e-15*wscale}
Cw_dn_data1 dn_data1 vss {0.15e-15*wscale}
Cw_code2_n code2_n vss {0.15e-15*wscale}
Cw_select2 select2 vss {0.15e-15*wscale}
Cw_up2 up2 vss {0.15e-15*wscale}
Cw_up_data2 up_data2 vss {0.15e-15*wscale}
Cw_dn2 dn2 vss {0.15e-15*wscale}
Cw_dn_data2 dn_data2 vss {0.15e-15*wscale}
.ends deemphasis_segment
