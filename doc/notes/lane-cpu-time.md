# Lane: transistor run over its CPU aim

The lane deck holds 2,001 BSIM-CMG devices: 1,014 in the DQ transmitter, 542 in the clock lane
and 445 in the receiver. It simulates the start-up, the two pad clocks, 208 PRBS symbols and
the channel latency. About 80 % of its time is device load, at about four Newton iterations a
time point and a point every 1.1 ps, so the levers are fewer time points and fewer iterations.

**Breakpoints.** ngspice cuts its step to a tenth after every PULSE or PWL corner. The four
bench clocks and the two neighbours gave a corner every 8 ps or so. The bench clocks and the
neighbours are now B sources whose edges are tanh steps of the same 12 ps 10 to 90 % time, so
they set no breakpoints. On the lane deck cut at 3.6 ns (tt), the Newton iterations fell from
13,602 to 12,393 with smooth clocks and to 11,516 with smooth neighbours as well (15 %). The
pads moved by under 0.3 ps at their crossings. The word bus, reset and register sources keep
their PWL corners, which fall together at word boundaries.

**Solver.** KLU took 21 % less time than the default sparse solver on the same cut, with the
same iterations (11,558 against 11,516), the receive pad within 1.4 mV and the crossings within
0.3 ps. Every lane, staircase and model deck uses it.

**Step.** A maximum step of 4 ps stops the run at 0.42 ns on a time step too small at `clk_i`,
with trapezoidal and with Gear integration; 2 ps stays. The same trap stops the detector's
comparator decks above 3 ps, even with the comparator clock held low, so it is not the clock
edge. A shunt resistance or capacitance on every node and a 20 fF clock node did not help on the
trip-point deck.

**Shorter run.** The warm-up word went (0.8 ns of 15.1 ns), since the pad is read right from
the first word at every corner.

**Work done twice.** The lane bench repeated the model bench's block runs, logic and model
(about 600 CPU s a corner). One signoff run now makes them once a corner for both benches, and
the staircase runs beside the lane deck rather than before it.

**Runs.** The 3.6 ns cuts were `benches/lane.sp` run by hand from the CI run's tt folder,
variants side by side: as written; smooth clocks; smooth clocks and neighbours; the last with
Gear, with a 4 ps step, with KLU, and with Gear, KLU and 4 ps. The detector traps were
`benches/detector_trip.sp` at tt with 5 ps and 10 ps steps, smooth and PULSE clocks,
`rshunt` 1e12 and 1e9, `cshunt` 1e-17, and a 20 fF clock node.

**Result.** In the CI run of commit 3fb5585 the transistor lane took 1,306, 1,092 and 1,423 CPU s
at tt, ss and ff, the staircase, now on the output stage alone, 11 to 13 s
(`doc/notes/staircase-output-stage.md`), and the lane bench 1,324, 1,487 and 1,441 s, the
model's steps included at ss. The whole CI run took 132.4 CPU minutes.
