* detector: pad pattern, pad switch, low-pass, comparator and R-2R DAC in a 10-step SAR loop

* The stimulus file holds the model and cell includes, the pad levels (.param v0, v3), the pad
* source and the measures of each result. benches/detector.py writes it into the run folder and
* compiles benches/detector_sar.sv there into detector_sar.vvp.
.include detector_stimulus.sp

Vdd vdd 0 {vdd}

* comparator clock, 625 MHz behind 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 0.8n 12p 12p 788p 1.6n)
Rclock clock_source clk 100
Cw_clk clk 0 {1e-15*wscale}

* selected pad: 40 ohm source, pad and ESD
Rpad pad_source pad 40
Cpad pad 0 150f
Cw_pad pad 0 {1e-15*wscale}

* pad switches on the bus
* One idle switch is simulated, its pad held at mid-swing, and the other seven are 0.25 fF each,
* the off-state load the driver testbench gives on the pad side of the symmetric gate. A bus
* that runs past nine pads is given 1 fF of wire for each.
Vselect select 0 {vdd}
Xswitch pad select bus vdd 0 detector_switch
Vidle idle_pad 0 {(v0+v3)/2}
Xidle idle_pad 0 bus vdd 0 detector_switch
Cidle bus 0 1.75f
Cw_bus bus 0 {9e-15*wscale}

* low-pass
Xlowpass bus average vdd 0 lowpass
Cw_average average 0 {1e-15*wscale}

* comparator and its latch
* The trim stays at the mid code, 64: pattern and complement cancel the offset anyway.
Xcomparator average reference clk vdd 0 0 0 0 0 0 outp outn vdd 0 strongarm
Xlatch outp outn decision decision_b vdd 0 sr_latch
Cw_outp outp 0 {1e-15*wscale}
Cw_outn outn 0 {1e-15*wscale}
Cw_decision decision 0 {1e-15*wscale}
Cw_decision_b decision_b 0 {1e-15*wscale}

* reference DAC
Xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 reference vdd 0 r2r_dac
Cw_reference reference 0 {1e-15*wscale}

* SAR register in Icarus
* d_cosim holds its outputs 1 ns unless told otherwise, which lands each trial code after
* the compare that needs it.
Ato_logic [clk decision] [clk_logic decision_logic] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Asar [clk_logic decision_logic] [code9_logic code8_logic code7_logic code6_logic code5_logic
+ code4_logic code3_logic code2_logic code1_logic code0_logic] null sar
.model sar d_cosim simulation="ivlng" sim_args=["detector_sar.vvp"] delay=1p

* code bits through 100 ohm with 12 ps edges
Ato_analog [code9_logic code8_logic code7_logic code6_logic code5_logic code4_logic
+ code3_logic code2_logic code1_logic code0_logic] [code9_source code8_source code7_source
+ code6_source code5_source code4_source code3_source code2_source code1_source code0_source]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=12p t_fall=12p)
Rcode9 code9_source code9 100
Rcode8 code8_source code8 100
Rcode7 code7_source code7 100
Rcode6 code6_source code6 100
Rcode5 code5_source code5 100
Rcode4 code4_source code4 100
Rcode3 code3_source code3 100
Rcode2 code2_source code2 100
Rcode1 code1_source code1 100
Rcode0 code0_source code0 100
Cw_code9 code9 0 {1e-15*wscale}
Cw_code8 code8 0 {1e-15*wscale}
Cw_code7 code7 0 {1e-15*wscale}
Cw_code6 code6 0 {1e-15*wscale}
Cw_code5 code5 0 {1e-15*wscale}
Cw_code4 code4 0 {1e-15*wscale}
Cw_code3 code3 0 {1e-15*wscale}
Cw_code2 code2 0 {1e-15*wscale}
Cw_code1 code1 0 {1e-15*wscale}
Cw_code0 code0 0 {1e-15*wscale}

* Eight conversions of 42 cycles end at 538.4 ns. The step stays at 3 ps or less because of the
* kit's gate-tunnelling trap in the comparator; benches/detector.py reruns at 2 ps if it trips.
.control
set num_threads=1
tran 2p 539n 0 3p
rusage all
.endc

.end
