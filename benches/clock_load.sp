* clock_load: the four phase clocks of the DQ and the clock lane under their own loads
.include $ROOT/spice/tx_slice.sp
.include $ROOT/spice/ck_slice.sp

* supply ramped from zero, as in the lane deck, since the operating point fails
Vdd vdd 0 pwl(0 0 50p {vdd})

* bench clocks, 5 GHz, 50 % duty in exact quadrature, 50 ohm sources and their route
Vclk_i clk_i_src 0 pulse(0 {vdd} 100p 12p 12p 88p 200p)
Vclk_q clk_q_src 0 pulse(0 {vdd} 150p 12p 12p 88p 200p)
Vclk_ib clk_ib_src 0 pulse(0 {vdd} 200p 12p 12p 88p 200p)
Vclk_qb clk_qb_src 0 pulse(0 {vdd} 250p 12p 12p 88p 200p)
Rclk_i clk_i_src clk_i 50
Rclk_q clk_q_src clk_q 50
Rclk_ib clk_ib_src clk_ib 50
Rclk_qb clk_qb_src clk_qb 50
Cw_clk_i clk_i 0 {10e-15*wscale}
Cw_clk_q clk_q 0 {10e-15*wscale}
Cw_clk_ib clk_ib 0 {10e-15*wscale}
Cw_clk_qb clk_qb 0 {10e-15*wscale}

* reset, released between ck0 edges
Vrst rst_src 0 pwl(0 0 50p {vdd} 590p {vdd} 605p 0)
Rrst rst_src rst 100
Cw_rst rst 0 {2e-15*wscale}

* static levels: words and patterns of zeros, every delay code 32, trim 1
* Every slot then sends the same bit, so the four phases differ only by their clock loads.
Vlow low_src 0 0
Rlow low_src low 100
Cw_low low 0 {2e-15*wscale}
Vhigh high_src 0 pwl(0 0 50p {vdd})
Rhigh high_src high 100
Cw_high high 0 {2e-15*wscale}

* DQ transmitter
Xtxdq low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ clk_i clk_q clk_ib clk_qb rst
+ high low low low low low high low low low low low
+ high low low low low low high low low low low low
+ low low high low low low low dqpad dqbus dqword vdd 0 tx_slice

* clock lane
Xtxck low low low low clk_i clk_q clk_ib clk_qb rst
+ high low low low low low high low low low low low
+ high low low low low low high low low low low low
+ low low high low low low low ckpad ckbus ckword vdd 0 ck_slice

* pads, buses and the logic's word clock pins
Rdqpad dqpad vterm 40
Rckpad ckpad vterm 40
Vterm vterm 0 {vdd}
Cdqbus dqbus 0 2f
Cckbus ckbus 0 2f
Cdqword dqword 0 5f
Cckword ckword 0 5f

* Each phase is read over four consecutive cycles from 1.9 ns, one whole 1.25 GHz period, so
* every state of the divider and the serializers is in the mean. Each measure is dropped once it
* is summed, so a measure that fails leaves nothing to sum and stops the run.
.control
set num_threads=1
tran 1p 2.8n 0 2p uic
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let low_level = supply / 10
let high_level = supply * 9 / 10
set sources = ( clk_i clk_q clk_ib clk_qb )
foreach label dq ck
  foreach phase 0 1 2 3
    let index = $phase + 1
    set source = $sources[$&index]
    set ck = xtx{$label}.ck{$phase}
    set ckb = xtx{$label}.ckb{$phase}
    let delay_sum = 0
    let skew_sum = 0
    let edge_sum = 0
    let cycle = 0
    while cycle < 4
      let start = 1.88e-9 + 50e-12 * $phase + 200e-12 * cycle
      meas tran delay trig v($source) val=$&half rise=1 td=$&start targ v($ck) val=$&half rise=1 td=$&start
      meas tran skew trig v($ck) val=$&half rise=1 td=$&start targ v($ckb) val=$&half fall=1 td=$&start
      meas tran edge trig v($ck) val=$&low_level rise=1 td=$&start targ v($ck) val=$&high_level rise=1 td=$&start
      let delay_sum = delay_sum + delay
      let skew_sum = skew_sum + skew
      let edge_sum = edge_sum + edge
      let cycle = cycle + 1
      unlet delay skew edge
    end
    let delay_ps = delay_sum / 4 * 1e12
    let skew_ps = skew_sum / 4 * 1e12
    let edge_ps = edge_sum / 4 * 1e12
    echo "{$label}_ck{$phase}_delay_ps = $&delay_ps"
    echo "{$label}_ck{$phase}_crossing_skew_ps = $&skew_ps"
    echo "{$label}_ck{$phase}_edge_ps = $&edge_ps"
  end
end
rusage all
.endc

.end
