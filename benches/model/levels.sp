* model block run: DC pad levels of the DQ transmitter into the channel and termination
.include blocks.inc
.include stimulus.inc

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel sel 0 0

* predriver inputs: 200 ohm bench sources, three segments and the de-emphasis segment
Vdata0 data0 0 0
Vdata1 data1 0 0
Vdata2 data2 0 0
Vdata3 data3 0 0
Rdata0 data0 in0 200
Rdata1 data1 in1 200
Rdata2 data2 in2 200
Rdata3 data3 in3 200
Xpre0 in0 en pun0 pd0 vdd 0 predriver
Xpre1 in1 en pun1 pd1 vdd 0 predriver
Xpre2 in2 en pun2 pd2 vdd 0 predriver
Xpre3 in3 en pun3 pd3 vdd 0 predriver

* output stage on the pad
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Xseg0 pun0 pd0 txpad vdd 0 driver_segment
Xseg1 pun1 pd1 txpad vdd 0 driver_segment
Xseg2 pun2 pd2 txpad vdd 0 driver_segment
Xsege pun3 pd3 code2 code1 code0 txpad vdd 0 deemphasis_segment
Xtap txpad sel bus vdd 0 detector_switch
Cbus bus 0 2f
Cpad_tx txpad 0 150f

* quiet neighbours, channel, receive pad and termination
* At DC the channel is its series resistance (channel_ohms from stimulus.inc). The ladder gives
* levels within 0.3 mV (ss) but makes every operating point six times slower.
Rsource_a vdd near_a 40
Rsource_b vdd near_b 40
Rterm_a far_a vdd 40
Rterm_b far_b vdd 40
Rchannel_a near_a far_a {channel_ohms}
Rchannel_v txpad rxpad {channel_ohms}
Rchannel_b near_b far_b {channel_ohms}
Cpad_rx rxpad 0 150f
Xterm rxpad en vdd 0 termination

* every de-emphasis code, segments pulled up and de-emphasis segment up or down
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach bit2 0 1
 foreach bit1 0 1
  foreach bit0 0 1
   let high2 = $supply * $bit2
   let high1 = $supply * $bit1
   let high0 = $supply * $bit0
   alter vcode2 dc = $&high2
   alter vcode1 dc = $&high1
   alter vcode0 dc = $&high0
   foreach up 0 1 2 3
    let seg0 = $supply * ($up gt 0)
    let seg1 = $supply * ($up gt 1)
    let seg2 = $supply * ($up gt 2)
    alter vdata0 dc = $&seg0
    alter vdata1 dc = $&seg1
    alter vdata2 dc = $&seg2
    foreach emphasis 0 1
     let seg3 = $supply * $emphasis
     alter vdata3 dc = $&seg3
     op
     echo LEVEL $bit2 $bit1 $bit0 $up $emphasis $&v(txpad) $&v(rxpad)
    end
   end
  end
 end
end
rusage all
quit
.endc
.end
