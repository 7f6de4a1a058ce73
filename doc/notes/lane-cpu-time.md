# Lane: transistor run over its CPU aim

The lane deck without a calibration run holds 2,001 BSIM-CMG devices: 1,014 in the DQ
transmitter, 542 in the clock lane and 445 in the receiver. At tt it simulates 15.1 ns (startup,
a warm-up word, the two pad clocks, 208 PRBS symbols and the channel latency) and took 1,789 CPU
seconds, against about 18 CPU minutes aimed for and 55 for the old calibration and lane runs.

**Where the time goes.** `rusage all` of that run gives 13,928 accepted and 1,706 rejected time
points (1.08 ps a point on average), 58,717 Newton iterations, and 81 % of the time in device
load. A second tt run on the same deck with other thresholds took the same 58,734 iterations
but 2,180 CPU seconds, because the machine was busier (load average 9 to 11 on 8 CPUs). The CPU
seconds of a run therefore move by about 20 % with the load, and the iteration count is the
figure to compare decks by.

**Breakpoints.** ngspice cuts the step to a tenth after every source corner, so each PWL or
PULSE corner costs a few extra time points. The deck cut at 2.4 ns took 2,085 time points as
written and 1,966 with both aggressor sources held at a DC level, roughly a tenth fewer in the
1.2 ns in which the aggressors switch. The bench clocks add about as many corners again, so
corner-free sources would save at most about 20 %.

**Not fixed.** The step size is set by the circuit itself (pad edges and twelve slicers deciding
every UI), so reaching 18 CPU minutes needs about 40 % fewer device evaluations. The levers left
are a shorter startup and tail (1.2 and 1.1 ns of the 15.1 ns), corner-free bench sources, and
fewer compared symbols, which the 400-bit row does not allow.

**Runs.** Schematic (transistor) runs of `benches/lane.py` at tt: the interim codes (1,789 CPU
s) and the same codes with thresholds 21, 34 and 47 (2,180 CPU s); the 2.4 ns cuts were the
same deck run by hand.
