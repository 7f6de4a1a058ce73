* detector_ripple: low-pass ripple for a 5 GHz and a 2.5 GHz pad square wave, and its settling

* benches/detector.py writes detector_cells.sp with the model and cell includes and
* detector_levels.sp with the pad levels (.param v0, v3)
.include detector_cells.sp
.include detector_levels.sp

Vdd vdd 0 {vdd}
Vselect select 0 {vdd}
Vidle idle_pad 0 {(v0+v3)/2}

* 1100 at 5 GHz: pad, switches, bus and low-pass as in the converter deck
Vfast fast_source 0 pulse({v0} {v3} 0 15p 15p 85p 200p)
Rfast fast_source fast_pad 40
Cfast_pad fast_pad 0 150f
Cw_fast_pad fast_pad 0 {1e-15*wscale}
Xfast_switch fast_pad select fast_bus vdd 0 detector_switch
Xfast_idle idle_pad 0 fast_bus vdd 0 detector_switch
Cfast_idle fast_bus 0 1.75f
Cw_fast_bus fast_bus 0 {9e-15*wscale}
Xfast_lowpass fast_bus fast_average vdd 0 lowpass
Cw_fast_average fast_average 0 {1e-15*wscale}
* the comparator's input at mid-range
Cload_fast fast_average 0 1.5f

* 11110000 at 2.5 GHz, the same path
Vslow slow_source 0 pulse({v0} {v3} 0 15p 15p 185p 400p)
Rslow slow_source slow_pad 40
Cslow_pad slow_pad 0 150f
Cw_slow_pad slow_pad 0 {1e-15*wscale}
Xslow_switch slow_pad select slow_bus vdd 0 detector_switch
Xslow_idle idle_pad 0 slow_bus vdd 0 detector_switch
Cslow_idle slow_bus 0 1.75f
Cw_slow_bus slow_bus 0 {9e-15*wscale}
Xslow_lowpass slow_bus slow_average vdd 0 lowpass
Cw_slow_average slow_average 0 {1e-15*wscale}
Cload_slow slow_average 0 1.5f

* A step of half the pad swing (the 0001 average to the 1110 average) at 100 ns, the same path.
* The converter's first decision comes 32 cycles (51.2 ns) after a pattern changes.
Vstep step_source 0 pwl(0 {(3*v0+v3)/4} 100n {(3*v0+v3)/4} 100.015n {(v0+3*v3)/4})
Rstep step_source step_pad 40
Cstep_pad step_pad 0 150f
Cw_step_pad step_pad 0 {1e-15*wscale}
Xstep_switch step_pad select step_bus vdd 0 detector_switch
Xstep_idle idle_pad 0 step_bus vdd 0 detector_switch
Cstep_idle step_bus 0 1.75f
Cw_step_bus step_bus 0 {9e-15*wscale}
Xstep_lowpass step_bus step_average vdd 0 lowpass
Cw_step_average step_average 0 {1e-15*wscale}
Cload_step step_average 0 1.5f

* The last 4 ns are 25 time constants of the slowest pole in, and 12 after the step, at every corner.
.control
set num_threads=1
tran 5p 200n 0 5p
meas tran ripple_fast pp v(fast_average) from=196n to=200n
meas tran ripple_slow pp v(slow_average) from=196n to=200n
meas tran mean_fast avg v(fast_average) from=196n to=200n
meas tran mean_slow avg v(slow_average) from=196n to=200n
print ripple_fast ripple_slow mean_fast mean_slow
meas tran step_start find v(step_average) at=99n
meas tran step_first_decision find v(step_average) at=151.2n
meas tran step_final avg v(step_average) from=196n to=200n
let step_left = (step_final - step_first_decision) / (step_final - step_start)
print step_left
rusage all
.endc

.end
