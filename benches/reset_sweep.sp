* reset_sweep: one reset released on clk_i into two pins' clock dividers at both ends of the delay range

* benches/reset_sweep.py writes reset_cells.sp (models and cells) and reset_release.sp (the
* release time trel) into each point's folder. To rerun a point by hand, run ngspice on this
* deck from that folder.
.include reset_cells.sp
.include reset_release.sp

Vdd vdd 0 pwl(0 0 50p {vdd})

* bench I clock, 5 GHz, 54 % duty, 50 ohm source and the route to all nine pins
Vclk_i clk_i_src 0 pulse(0 {vdd} 94p 12p 12p 96p 200p)
Rclk_i clk_i_src clk_i 50
Cw_clk_i clk_i 0 {10e-15*wscale}

* one reset for every pin, released at trel, 100 ohm source
Vrst rst_src 0 pwl(0 {vdd} {trel-6p} {vdd} {trel+6p} 0)
Rrst rst_src rst 100
Cw_rst rst 0 {2e-15*wscale}

* release retiming, loaded by its route and the seven other pins' dividers (1 fin each way a
* reset input, 0.12 fF at ff by the inverter table)
Xrelease clk_i rst rst_tx vdd 0 reset_retime
Cw_rst_tx rst_tx 0 {10e-15*wscale}
Cdividers rst_tx 0 0.84f

* reset_cells.sp sets a trim wider than the one the rule picks at the corner, so pin a at code 0
* and pin b at code 63 put two pins' ck0 further apart than any two can be.
Vtrim2 tr2 0 {vdd*trim2}
Vtrim1 tr1 0 {vdd*trim1}
Vtrim0 tr0 0 {vdd*trim0}
Vtop top 0 {vdd}

* pin a, code 0
Xlinea clk_i dla 0 0 0 0 0 0 tr2 tr1 tr0 vdd 0 delay_line
Cw_dla dla 0 {1e-15*wscale}
Xbufa dla ck0a ckb0a vdd 0 phase_buffer
Cw_ck0a ck0a 0 {1e-15*wscale}
Cw_ckb0a ckb0a 0 {1e-15*wscale}

* pin b, code 63
Xlineb clk_i dlb top top top top top top tr2 tr1 tr0 vdd 0 delay_line
Cw_dlb dlb 0 {1e-15*wscale}
Xbufb dlb ck0b ckb0b vdd 0 phase_buffer
Cw_ck0b ck0b 0 {1e-15*wscale}
Cw_ckb0b ckb0b 0 {1e-15*wscale}

* The rest of each pin's ck0 and ckb load (four mux4 inputs, a retimer and the serializers'
* clock gates) is a capacitor, since the serializers would need three more delay lines a pin.
Cck0a ck0a 0 10f
Cckb0a ckb0a 0 10f
Cck0b ck0b 0 10f
Cckb0b ckb0b 0 10f

* dividers
Xdiva ck0a rst_tx clk2g5a clk1g25a vdd 0 clock_divider
Xdivb ck0b rst_tx clk2g5b clk1g25b vdd 0 clock_divider
Cw_clk2g5a clk2g5a 0 {1e-15*wscale}
Cw_clk1g25a clk1g25a 0 {1e-15*wscale}
Cw_clk2g5b clk2g5b 0 {1e-15*wscale}
Cw_clk1g25b clk1g25b 0 {1e-15*wscale}

* Two serializers' clock gates, 20 fins on clk2g5 and 64 on clk1g25 each at 44 aF a fin (gm/ID
* table), and the logic's clock pins
Cser_clk2g5a clk2g5a 0 1.8f
Cser_clk1g25a clk1g25a 0 5.6f
Cser_clk2g5b clk2g5b 0 1.8f
Cser_clk1g25b clk1g25b 0 5.6f
Clogica clk1g25a 0 5f
Clogicb clk1g25b 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 1.3n 0 2p
wrdata reset_sweep.txt v(clk1g25a) v(clk1g25b) v(ck0a) v(ck0b) v(rst_tx) v(clk_i) v(rst)
rusage all
.endc

.end
