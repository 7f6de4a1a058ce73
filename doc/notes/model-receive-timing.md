# Model: decision instants late at ff and ss

**Symptom.** On the lane run at ff with the smooth bench sources, the model picked strobe 112
and the lane sampled 25.0 ps after the symbol start with its eye centre at 14.2 ps. The worst eye
was 17.6 mV (phase 3's middle eye), 3 of 416 bits were wrong, and the model's eye on the same
symbols (45.6 mV) was 159 % off.

**Cause.** The lane's sampling clocks fell 3.8 to 4.3 ps after the model's decision instants,
although the receive clock path agreed within 1 ps with the model's strobe table. The error sat
in the receive pad's timing. The model's clock-lane edges, built from the DQ step shapes moved to
the clock lane's own transmit edges and passed through the channel model, led the clock lane's
pad run by 3.2 to 4.9 ps at ff (falling edges more than rising). Its DQ receive pad led the DQ
run's by 2.6 ps. The transmit edges matched the lane within 0.2 ps.

**Fix.** The model takes its receive timing from the block runs: the DQ responses move by the DQ
run's mean lag, and the clock lane's receive edges are the crossings of its own pad run. The
log gives both lags (`benches/model.py`).

**Runs.** Schematic lanes by `signoff sim signoff/akapam.toml lane`: at ff, before the fix,
strobe 112, eye 17.6 mV, 3 bit errors, agreement 159 %; after it, strobe 102, eye 37.0 mV,
0 bit errors, agreement 21.2 % (model 44.9 mV). At ss after it: strobe 39, eye 26.2 mV, 12 bit
errors, agreement 41.9 %. At ss the sampling clocks are spaced 46.0, 55.5, 43.3 and 55.2 ps, a
quadrature error of the receive clock path that its strobe block run, fed an exact 50 % clock,
does not show (design review finding 29); it sets the ss eye and errors.
