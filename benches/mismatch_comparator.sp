* mismatch_comparator: trip point of one StrongARM with its latch, by a binary search on its input

* benches/mismatch.py writes comparator_cells.sp into the run folder: the model include, this
* seed's strongarm_0 and sr_latch_0, the common mode, the source impedances, the first step and
* count of the search and the trim bits (.param common, source_p, load_p, source_n, load_n,
* first_step, steps, trim6 to trim0).
.include comparator_cells.sp
.param level=0
.csparam first_step={first_step}
.csparam steps={steps}

Vdd vdd 0 {vdd}

* inputs at common +- level/2, each behind the impedance of what drives it
Vinp inp_source 0 {common+level/2}
Rinp inp_source inp {source_p}
Cinp inp 0 {load_p}
Vinn inn_source 0 {common-level/2}
Rinn inn_source inn {source_n}
Cinn inn 0 {load_n}

* clock behind 100 ohm; one rising edge from reset makes the decision
Vclock clock_source 0 pulse(0 {vdd} 40p 12p 12p 400p 1.6n)
Rclock clock_source clk 100
Cw_clk clk 0 {1e-15*wscale}

* trim bits, static
Vt6 t6 0 {trim6*vdd}
Vt5 t5 0 {trim5*vdd}
Vt4 t4 0 {trim4*vdd}
Vt3 t3 0 {trim3*vdd}
Vt2 t2 0 {trim2*vdd}
Vt1 t1 0 {trim1*vdd}
Vt0 t0 0 {trim0*vdd}

* comparator and latch
Xcomparator inp inn clk t6 t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm_0
Xlatch outp outn decision decision_b vdd 0 sr_latch_0
Cw_inp inp 0 {1e-15*wscale}
Cw_inn inn 0 {1e-15*wscale}
Cw_outp outp 0 {1e-15*wscale}
Cw_outn outn 0 {1e-15*wscale}
Cw_decision decision 0 {1e-15*wscale}
Cw_decision_b decision_b 0 {1e-15*wscale}

* The latch powers up between its states unless it is told where to start
.nodeset v(decision)=0 v(decision_b)={vdd} v(outp)=0 v(outn)=0
.nodeset v(xcomparator.ap)={vdd} v(xcomparator.an)={vdd} v(xcomparator.xp)={0.92*vdd}
.nodeset v(xcomparator.xn)={0.92*vdd} v(xcomparator.tail)={0.82*vdd}
.nodeset v(xlatch.qtop)={vdd} v(xlatch.btop)={vdd}

* The trim complements start at their static levels. Left to the operating point's first guess,
* two of the thirty detector seeds ran a complement off to 1e17 V and the run stopped.
.nodeset v(xcomparator.trimb0)={(1-trim0)*vdd} v(xcomparator.trimb1)={(1-trim1)*vdd} v(xcomparator.trimb2)={(1-trim2)*vdd} v(xcomparator.trimb3)={(1-trim3)*vdd} v(xcomparator.trimb4)={(1-trim4)*vdd} v(xcomparator.trimb5)={(1-trim5)*vdd} v(xcomparator.trimb6)={(1-trim6)*vdd}

* Each step moves the level against the decision and halves the step. The control vectors
* live in the const plot, because every tran opens a plot of its own.
.control
set num_threads=1
setplot const
let level_now = 0
let step_now = first_step
let count = 0
while count < steps
  alterparam level = $&const.level_now
  reset
  tran 2p 190p 0 2p
  meas tran outp_end find v(outp) at=185p
  meas tran outn_end find v(outn) at=185p
  echo STEP $&const.count $&const.level_now $&outp_end $&outn_end
  if outp_end > outn_end
    set sign = 1
  else
    set sign = -1
  end
  setplot const
  let level_now = level_now - $sign * step_now
  let step_now = step_now / 2
  let count = count + 1
end
rusage all
.endc
.end
