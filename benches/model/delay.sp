* model block run: delay lines and phase buffers at four trims, four codes each
.include blocks.inc
* upper (0 or 1) sets trim2, so t0 to t3 are trims 0 to 3 or 4 to 7
.include stimulus.inc

* supplies
Vdd vdd 0 PWL(0 0 50p {vdd})
Vhi hi 0 PWL(0 0 50p {vdd})
Vupper upper 0 PWL(0 0 50p {upper*vdd})

* bench clock, 5 GHz, 54 % duty, 12 ps edges; one 50 ohm feed a line
Vclock clock 0 PULSE(0 {vdd} 92.5p 15p 15p 93p 200p)

* trim 0, code 0
Rin_t0c0 clock in_t0c0 50
Cw_in_t0c0 in_t0c0 0 {2e-15*wscale}
Xline_t0c0 in_t0c0 dl_t0c0 0 0 0 0 0 0 upper 0 0 vdd 0 delay_line
Cw_dl_t0c0 dl_t0c0 0 {1e-15*wscale}
Xbuffer_t0c0 dl_t0c0 ck_t0c0 ckb_t0c0 vdd 0 phase_buffer
Cck_t0c0 ck_t0c0 0 10f
Cckb_t0c0 ckb_t0c0 0 10f

* trim 0, code 21
Rin_t0c21 clock in_t0c21 50
Cw_in_t0c21 in_t0c21 0 {2e-15*wscale}
Xline_t0c21 in_t0c21 dl_t0c21 0 hi 0 hi 0 hi upper 0 0 vdd 0 delay_line
Cw_dl_t0c21 dl_t0c21 0 {1e-15*wscale}
Xbuffer_t0c21 dl_t0c21 ck_t0c21 ckb_t0c21 vdd 0 phase_buffer
Cck_t0c21 ck_t0c21 0 10f
Cckb_t0c21 ckb_t0c21 0 10f

* trim 0, code 42
Rin_t0c42 clock in_t0c42 50
Cw_in_t0c42 in_t0c42 0 {2e-15*wscale}
Xline_t0c42 in_t0c42 dl_t0c42 hi 0 hi 0 hi 0 upper 0 0 vdd 0 delay_line
Cw_dl_t0c42 dl_t0c42 0 {1e-15*wscale}
Xbuffer_t0c42 dl_t0c42 ck_t0c42 ckb_t0c42 vdd 0 phase_buffer
Cck_t0c42 ck_t0c42 0 10f
Cckb_t0c42 ckb_t0c42 0 10f

* trim 0, code 63
Rin_t0c63 clock in_t0c63 50
Cw_in_t0c63 in_t0c63 0 {2e-15*wscale}
Xline_t0c63 in_t0c63 dl_t0c63 hi hi hi hi hi hi upper 0 0 vdd 0 delay_line
Cw_dl_t0c63 dl_t0c63 0 {1e-15*wscale}
Xbuffer_t0c63 dl_t0c63 ck_t0c63 ckb_t0c63 vdd 0 phase_buffer
Cck_t0c63 ck_t0c63 0 10f
Cckb_t0c63 ckb_t0c63 0 10f

* trim 1, code 0
Rin_t1c0 clock in_t1c0 50
Cw_in_t1c0 in_t1c0 0 {2e-15*wscale}
Xline_t1c0 in_t1c0 dl_t1c0 0 0 0 0 0 0 upper 0 hi vdd 0 delay_line
Cw_dl_t1c0 dl_t1c0 0 {1e-15*wscale}
Xbuffer_t1c0 dl_t1c0 ck_t1c0 ckb_t1c0 vdd 0 phase_buffer
Cck_t1c0 ck_t1c0 0 10f
Cckb_t1c0 ckb_t1c0 0 10f

* trim 1, code 21
Rin_t1c21 clock in_t1c21 50
Cw_in_t1c21 in_t1c21 0 {2e-15*wscale}
Xline_t1c21 in_t1c21 dl_t1c21 0 hi 0 hi 0 hi upper 0 hi vdd 0 delay_line
Cw_dl_t1c21 dl_t1c21 0 {1e-15*wscale}
Xbuffer_t1c21 dl_t1c21 ck_t1c21 ckb_t1c21 vdd 0 phase_buffer
Cck_t1c21 ck_t1c21 0 10f
Cckb_t1c21 ckb_t1c21 0 10f

* trim 1, code 42
Rin_t1c42 clock in_t1c42 50
Cw_in_t1c42 in_t1c42 0 {2e-15*wscale}
Xline_t1c42 in_t1c42 dl_t1c42 hi 0 hi 0 hi 0 upper 0 hi vdd 0 delay_line
Cw_dl_t1c42 dl_t1c42 0 {1e-15*wscale}
Xbuffer_t1c42 dl_t1c42 ck_t1c42 ckb_t1c42 vdd 0 phase_buffer
Cck_t1c42 ck_t1c42 0 10f
Cckb_t1c42 ckb_t1c42 0 10f

* trim 1, code 63
Rin_t1c63 clock in_t1c63 50
Cw_in_t1c63 in_t1c63 0 {2e-15*wscale}
Xline_t1c63 in_t1c63 dl_t1c63 hi hi hi hi hi hi upper 0 hi vdd 0 delay_line
Cw_dl_t1c63 dl_t1c63 0 {1e-15*wscale}
Xbuffer_t1c63 dl_t1c63 ck_t1c63 ckb_t1c63 vdd 0 phase_buffer
Cck_t1c63 ck_t1c63 0 10f
Cckb_t1c63 ckb_t1c63 0 10f

* trim 2, code 0
Rin_t2c0 clock in_t2c0 50
Cw_in_t2c0 in_t2c0 0 {2e-15*wscale}
Xline_t2c0 in_t2c0 dl_t2c0 0 0 0 0 0 0 upper hi 0 vdd 0 delay_line
Cw_dl_t2c0 dl_t2c0 0 {1e-15*wscale}
Xbuffer_t2c0 dl_t2c0 ck_t2c0 ckb_t2c0 vdd 0 phase_buffer
Cck_t2c0 ck_t2c0 0 10f
Cckb_t2c0 ckb_t2c0 0 10f

* trim 2, code 21
Rin_t2c21 clock in_t2c21 50
Cw_in_t2c21 in_t2c21 0 {2e-15*wscale}
Xline_t2c21 in_t2c21 dl_t2c21 0 hi 0 hi 0 hi upper hi 0 vdd 0 delay_line
Cw_dl_t2c21 dl_t2c21 0 {1e-15*wscale}
Xbuffer_t2c21 dl_t2c21 ck_t2c21 ckb_t2c21 vdd 0 phase_buffer
Cck_t2c21 ck_t2c21 0 10f
Cckb_t2c21 ckb_t2c21 0 10f

* trim 2, code 42
Rin_t2c42 clock in_t2c42 50
Cw_in_t2c42 in_t2c42 0 {2e-15*wscale}
Xline_t2c42 in_t2c42 dl_t2c42 hi 0 hi 0 hi 0 upper hi 0 vdd 0 delay_line
Cw_dl_t2c42 dl_t2c42 0 {1e-15*wscale}
Xbuffer_t2c42 dl_t2c42 ck_t2c42 ckb_t2c42 vdd 0 phase_buffer
Cck_t2c42 ck_t2c42 0 10f
Cckb_t2c42 ckb_t2c42 0 10f

* trim 2, code 63
Rin_t2c63 clock in_t2c63 50
Cw_in_t2c63 in_t2c63 0 {2e-15*wscale}
Xline_t2c63 in_t2c63 dl_t2c63 hi hi hi hi hi hi upper hi 0 vdd 0 delay_line
Cw_dl_t2c63 dl_t2c63 0 {1e-15*wscale}
Xbuffer_t2c63 dl_t2c63 ck_t2c63 ckb_t2c63 vdd 0 phase_buffer
Cck_t2c63 ck_t2c63 0 10f
Cckb_t2c63 ckb_t2c63 0 10f

* trim 3, code 0
Rin_t3c0 clock in_t3c0 50
Cw_in_t3c0 in_t3c0 0 {2e-15*wscale}
Xline_t3c0 in_t3c0 dl_t3c0 0 0 0 0 0 0 upper hi hi vdd 0 delay_line
Cw_dl_t3c0 dl_t3c0 0 {1e-15*wscale}
Xbuffer_t3c0 dl_t3c0 ck_t3c0 ckb_t3c0 vdd 0 phase_buffer
Cck_t3c0 ck_t3c0 0 10f
Cckb_t3c0 ckb_t3c0 0 10f

* trim 3, code 21
Rin_t3c21 clock in_t3c21 50
Cw_in_t3c21 in_t3c21 0 {2e-15*wscale}
Xline_t3c21 in_t3c21 dl_t3c21 0 hi 0 hi 0 hi upper hi hi vdd 0 delay_line
Cw_dl_t3c21 dl_t3c21 0 {1e-15*wscale}
Xbuffer_t3c21 dl_t3c21 ck_t3c21 ckb_t3c21 vdd 0 phase_buffer
Cck_t3c21 ck_t3c21 0 10f
Cckb_t3c21 ckb_t3c21 0 10f

* trim 3, code 42
Rin_t3c42 clock in_t3c42 50
Cw_in_t3c42 in_t3c42 0 {2e-15*wscale}
Xline_t3c42 in_t3c42 dl_t3c42 hi 0 hi 0 hi 0 upper hi hi vdd 0 delay_line
Cw_dl_t3c42 dl_t3c42 0 {1e-15*wscale}
Xbuffer_t3c42 dl_t3c42 ck_t3c42 ckb_t3c42 vdd 0 phase_buffer
Cck_t3c42 ck_t3c42 0 10f
Cckb_t3c42 ckb_t3c42 0 10f

* trim 3, code 63
Rin_t3c63 clock in_t3c63 50
Cw_in_t3c63 in_t3c63 0 {2e-15*wscale}
Xline_t3c63 in_t3c63 dl_t3c63 hi hi hi hi hi hi upper hi hi vdd 0 delay_line
Cw_dl_t3c63 dl_t3c63 0 {1e-15*wscale}
Xbuffer_t3c63 dl_t3c63 ck_t3c63 ckb_t3c63 vdd 0 phase_buffer
Cck_t3c63 ck_t3c63 0 10f
Cckb_t3c63 ckb_t3c63 0 10f

* KLU: the same Newton iterations as the default solver, about a fifth less time (lane deck)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save in_t0c0 ck_t0c0 in_t0c21 ck_t0c21 in_t0c42 ck_t0c42 in_t0c63 ck_t0c63 in_t1c0 ck_t1c0 in_t1c21 ck_t1c21 in_t1c42 ck_t1c42 in_t1c63 ck_t1c63 in_t2c0 ck_t2c0 in_t2c21 ck_t2c21 in_t2c42 ck_t2c42 in_t2c63 ck_t2c63 in_t3c0 ck_t3c0 in_t3c21 ck_t3c21 in_t3c42 ck_t3c42 in_t3c63 ck_t3c63
tran 1p 1.3n 0 2p uic
rusage all
wrdata delay.txt in_t0c0 ck_t0c0 in_t0c21 ck_t0c21 in_t0c42 ck_t0c42 in_t0c63 ck_t0c63 in_t1c0 ck_t1c0 in_t1c21 ck_t1c21 in_t1c42 ck_t1c42 in_t1c63 ck_t1c63 in_t2c0 ck_t2c0 in_t2c21 ck_t2c21 in_t2c42 ck_t2c42 in_t2c63 ck_t2c63 in_t3c0 ck_t3c0 in_t3c21 ck_t3c21 in_t3c42 ck_t3c42 in_t3c63 ck_t3c63
quit
.endc
.end
