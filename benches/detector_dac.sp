* detector_dac: R-2R DAC output at every code, counted up once

* benches/detector.py writes detector_cells.sp with the model and cell includes
.include detector_cells.sp

Vdd vdd 0 {vdd}

* binary counter, 1 ns a code, 100 ohm and 12 ps edges on each bit
Vcode9 code9_source 0 pulse(0 {vdd} 511.9925n 15p 15p 511.9850n 1024n)
Vcode8 code8_source 0 pulse(0 {vdd} 255.9925n 15p 15p 255.9850n 512n)
Vcode7 code7_source 0 pulse(0 {vdd} 127.9925n 15p 15p 127.9850n 256n)
Vcode6 code6_source 0 pulse(0 {vdd} 63.9925n 15p 15p 63.9850n 128n)
Vcode5 code5_source 0 pulse(0 {vdd} 31.9925n 15p 15p 31.9850n 64n)
Vcode4 code4_source 0 pulse(0 {vdd} 15.9925n 15p 15p 15.9850n 32n)
Vcode3 code3_source 0 pulse(0 {vdd} 7.9925n 15p 15p 7.9850n 16n)
Vcode2 code2_source 0 pulse(0 {vdd} 3.9925n 15p 15p 3.9850n 8n)
Vcode1 code1_source 0 pulse(0 {vdd} 1.9925n 15p 15p 1.9850n 4n)
Vcode0 code0_source 0 pulse(0 {vdd} 0.9925n 15p 15p 0.9850n 2n)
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

* DAC with its comparator input and wire as load
Xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 reference vdd 0 r2r_dac
Cload_reference reference 0 1.5f
Cw_reference reference 0 {1e-15*wscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The last code is read at 1023.9 ns. A 25 ps step keeps every level within 2 uV of a 10 ps
* step at tt, ss and ff.
tran 10p 1024n 0 25p
wrdata detector_dac.txt v(reference)
rusage all
.endc

.end
