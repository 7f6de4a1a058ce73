* range trim: full scale of the delay line at four trims, read as the dcdl bench reads it
* Run from a folder holding range_trim_input.sp (header, netlist and upper, which sets trim2 so
* that probes 0 to 3 are trims 0 to 3 or 4 to 7).
.include range_trim_input.sp
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vupper upper 0 {upper*vdd}
Vclock source 0 PULSE(0 {vdd} 20p 12p 12p 96p 200p)

* one line with its phase buffer and the phase buffer's lane load
.subckt trim_probe source ck code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 vdd vss
Rsource source in 100
Cwire_in in vss 1f
Xline in out code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 vdd vss delay_line
Cwire_line out vss 1f
Xbuffer out ck ckb vdd vss phase_buffer
Cload_ck ck vss 11f
Cload_ckb ckb vss 11f
.ends trim_probe

* codes 0 and 63 at four trims
Xlow0 source ck_low0 0 0 0 0 0 0 upper 0 0 vdd 0 trim_probe
Xhigh0 source ck_high0 hi hi hi hi hi hi upper 0 0 vdd 0 trim_probe
Xlow1 source ck_low1 0 0 0 0 0 0 upper 0 hi vdd 0 trim_probe
Xhigh1 source ck_high1 hi hi hi hi hi hi upper 0 hi vdd 0 trim_probe
Xlow2 source ck_low2 0 0 0 0 0 0 upper hi 0 vdd 0 trim_probe
Xhigh2 source ck_high2 hi hi hi hi hi hi upper hi 0 vdd 0 trim_probe
Xlow3 source ck_low3 0 0 0 0 0 0 upper hi hi vdd 0 trim_probe
Xhigh3 source ck_high3 hi hi hi hi hi hi upper hi hi vdd 0 trim_probe

* An unselected load floats with no DC path, so the operating point starts it at its loaded
* node's level
.ic v(xlow0.xline.load_a0)=0 v(xlow0.xline.load_a1)=0 v(xlow0.xline.load_a2)=0 v(xlow0.xline.load_a3)=0 v(xlow0.xline.load_a4)=0 v(xlow0.xline.load_a5)=0
.ic v(xlow0.xline.load_b0)={vdd} v(xlow0.xline.load_b1)={vdd} v(xlow0.xline.load_b2)={vdd} v(xlow0.xline.load_b3)={vdd} v(xlow0.xline.load_b4)={vdd} v(xlow0.xline.load_b5)={vdd}
.ic v(xlow1.xline.load_a0)=0 v(xlow1.xline.load_a1)=0 v(xlow1.xline.load_a2)=0 v(xlow1.xline.load_a3)=0 v(xlow1.xline.load_a4)=0 v(xlow1.xline.load_a5)=0
.ic v(xlow1.xline.load_b0)={vdd} v(xlow1.xline.load_b1)={vdd} v(xlow1.xline.load_b2)={vdd} v(xlow1.xline.load_b3)={vdd} v(xlow1.xline.load_b4)={vdd} v(xlow1.xline.load_b5)={vdd}
.ic v(xlow2.xline.load_a0)=0 v(xlow2.xline.load_a1)=0 v(xlow2.xline.load_a2)=0 v(xlow2.xline.load_a3)=0 v(xlow2.xline.load_a4)=0 v(xlow2.xline.load_a5)=0
.ic v(xlow2.xline.load_b0)={vdd} v(xlow2.xline.load_b1)={vdd} v(xlow2.xline.load_b2)={vdd} v(xlow2.xline.load_b3)={vdd} v(xlow2.xline.load_b4)={vdd} v(xlow2.xline.load_b5)={vdd}
.ic v(xlow3.xline.load_a0)=0 v(xlow3.xline.load_a1)=0 v(xlow3.xline.load_a2)=0 v(xlow3.xline.load_a3)=0 v(xlow3.xline.load_a4)=0 v(xlow3.xline.load_a5)=0
.ic v(xlow3.xline.load_b0)={vdd} v(xlow3.xline.load_b1)={vdd} v(xlow3.xline.load_b2)={vdd} v(xlow3.xline.load_b3)={vdd} v(xlow3.xline.load_b4)={vdd} v(xlow3.xline.load_b5)={vdd}
.ic v(xhigh0.xline.load_a0)=0 v(xhigh0.xline.load_a1)=0 v(xhigh0.xline.load_a2)=0 v(xhigh0.xline.load_a3)=0 v(xhigh0.xline.load_a4)=0 v(xhigh0.xline.load_a5)=0
.ic v(xhigh0.xline.load_b0)={vdd} v(xhigh0.xline.load_b1)={vdd} v(xhigh0.xline.load_b2)={vdd} v(xhigh0.xline.load_b3)={vdd} v(xhigh0.xline.load_b4)={vdd} v(xhigh0.xline.load_b5)={vdd}
.ic v(xhigh1.xline.load_a0)=0 v(xhigh1.xline.load_a1)=0 v(xhigh1.xline.load_a2)=0 v(xhigh1.xline.load_a3)=0 v(xhigh1.xline.load_a4)=0 v(xhigh1.xline.load_a5)=0
.ic v(xhigh1.xline.load_b0)={vdd} v(xhigh1.xline.load_b1)={vdd} v(xhigh1.xline.load_b2)={vdd} v(xhigh1.xline.load_b3)={vdd} v(xhigh1.xline.load_b4)={vdd} v(xhigh1.xline.load_b5)={vdd}
.ic v(xhigh2.xline.load_a0)=0 v(xhigh2.xline.load_a1)=0 v(xhigh2.xline.load_a2)=0 v(xhigh2.xline.load_a3)=0 v(xhigh2.xline.load_a4)=0 v(xhigh2.xline.load_a5)=0
.ic v(xhigh2.xline.load_b0)={vdd} v(xhigh2.xline.load_b1)={vdd} v(xhigh2.xline.load_b2)={vdd} v(xhigh2.xline.load_b3)={vdd} v(xhigh2.xline.load_b4)={vdd} v(xhigh2.xline.load_b5)={vdd}
.ic v(xhigh3.xline.load_a0)=0 v(xhigh3.xline.load_a1)=0 v(xhigh3.xline.load_a2)=0 v(xhigh3.xline.load_a3)=0 v(xhigh3.xline.load_a4)=0 v(xhigh3.xline.load_a5)=0
.ic v(xhigh3.xline.load_b0)={vdd} v(xhigh3.xline.load_b1)={vdd} v(xhigh3.xline.load_b2)={vdd} v(xhigh3.xline.load_b3)={vdd} v(xhigh3.xline.load_b4)={vdd} v(xhigh3.xline.load_b5)={vdd}

* The third and fourth rising edges are read, after the floating switch nodes have settled
.control
set num_threads=1
tran 0.2p 900p 0 0.5p
meas tran low0_3 trig v(xlow0.in) val=$&half rise=3 targ v(ck_low0) val=$&half rise=3
meas tran low0_4 trig v(xlow0.in) val=$&half rise=4 targ v(ck_low0) val=$&half rise=4
meas tran high0_3 trig v(xhigh0.in) val=$&half rise=3 targ v(ck_high0) val=$&half rise=3
meas tran high0_4 trig v(xhigh0.in) val=$&half rise=4 targ v(ck_high0) val=$&half rise=4
meas tran low1_3 trig v(xlow1.in) val=$&half rise=3 targ v(ck_low1) val=$&half rise=3
meas tran low1_4 trig v(xlow1.in) val=$&half rise=4 targ v(ck_low1) val=$&half rise=4
meas tran high1_3 trig v(xhigh1.in) val=$&half rise=3 targ v(ck_high1) val=$&half rise=3
meas tran high1_4 trig v(xhigh1.in) val=$&half rise=4 targ v(ck_high1) val=$&half rise=4
meas tran low2_3 trig v(xlow2.in) val=$&half rise=3 targ v(ck_low2) val=$&half rise=3
meas tran low2_4 trig v(xlow2.in) val=$&half rise=4 targ v(ck_low2) val=$&half rise=4
meas tran high2_3 trig v(xhigh2.in) val=$&half rise=3 targ v(ck_high2) val=$&half rise=3
meas tran high2_4 trig v(xhigh2.in) val=$&half rise=4 targ v(ck_high2) val=$&half rise=4
meas tran low3_3 trig v(xlow3.in) val=$&half rise=3 targ v(ck_low3) val=$&half rise=3
meas tran low3_4 trig v(xlow3.in) val=$&half rise=4 targ v(ck_low3) val=$&half rise=4
meas tran high3_3 trig v(xhigh3.in) val=$&half rise=3 targ v(ck_high3) val=$&half rise=3
meas tran high3_4 trig v(xhigh3.in) val=$&half rise=4 targ v(ck_high3) val=$&half rise=4
let scale0 = (high0_3 + high0_4 - low0_3 - low0_4) / 2
echo SCALE 0 $&scale0
let scale1 = (high1_3 + high1_4 - low1_3 - low1_4) / 2
echo SCALE 1 $&scale1
let scale2 = (high2_3 + high2_4 - low2_3 - low2_4) / 2
echo SCALE 2 $&scale2
let scale3 = (high3_3 + high3_4 - low3_3 - low3_4) / 2
echo SCALE 3 $&scale3
rusage all
.endc
.end
