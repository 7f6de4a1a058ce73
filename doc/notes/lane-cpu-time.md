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

**Work done twice.** The lane bench needs the model bench's block runs, logic and model. For a
while one signoff run made them once a corner and passed them to the other bench through a store
in the build folder, but then the lane's run folder held no plant or model files of its own and
its CPU figure left the block runs out. Benches share no results, so the lane bench now takes
those steps itself in its own run folder, and its `cpu_s` covers them. The block runs go two at
a time to keep the wall time down. The delay and level runs start first, the DQ transmitter run
starts as soon as the delay tables give its trim and codes, and the clock-lane and strobe runs
take the other slot. At ff that is 355 CPU s in about 200 s, which is the delay run and the DQ
transmitter run one after the other (22 and 171 CPU s). The staircase still runs beside the
lane deck.

**Runs.** The 3.6 ns cuts were `benches/lane.sp` run by hand from the CI run's tt folder,
variants side by side: as written; smooth clocks; smooth clocks and neighbours; the last with
Gear, with a 4 ps step, with KLU, and with Gear, KLU and 4 ps. The detector traps were
`benches/detector_trip.sp` at tt with 5 ps and 10 ps steps, smooth and PULSE clocks,
`rshunt` 1e12 and 1e9, `cshunt` 1e-17, and a 20 fF clock node.

**Result.** In the CI run of commit 3fb5585 the transistor lane took 1,306, 1,092 and 1,423 CPU s
at tt, ss and ff, the staircase, now on the output stage alone, 11 to 13 s
(`doc/notes/staircase-output-stage.md`), and the lane bench 1,324, 1,487 and 1,441 s, the
model's steps included at ss. The whole CI run took 132.4 CPU minutes.

On commit 8f01ebc the ff lane bench (`signoff sim signoff/akapam.toml lane --corner ff`,
schematic) took 29.5 minutes and 1,929.5 CPU s on a machine shared with other runs: block runs
355, logic 33, model 28, staircase and lane 1,512 and measurement 2 CPU s. The lane deck alone
took 1,501 CPU s for 14.30 ns (105 CPU s a simulated ns). The bench's 32 CPU minutes are over
the 30 a corner that the CPU budget gives it. Its rows came out as in the CI run of
commit 3fb5585 (eye height 35.4 mV, no error in 416 bits, skew 1.10 ps). With about 5 minutes
of build and tests ahead of the benches, CI should take about 35 minutes on 8 cores, so the
lane deck stays whole. Split into two halves, each with its own start-up and a run-in word for
the channel's memory, it would run in about two thirds of the time but take about a quarter
more CPU (estimated from the rate above, not run), which would put the bench further over its
CPU budget.

**Two decks.** The transistor lane now runs as two decks side by side, `benches/lane_a.sp` and
`benches/lane_b.sp`, which share the circuit in `benches/lane_circuit.sp` and each read their
own stimulus file. Deck a sends the pad clocks and the first 6 PRBS words. Deck b sends one
run-in word (the last PRBS word of deck a) and then the other 7. Both are 8 words and 8.7 ns
long, against 14.3 ns for the whole program. Each deck has its own reset and start-up. Deck b's
neighbours start 112 symbols into their streams and its de-emphasis is on from the run-in, so
a compared symbol sees the same neighbours and de-emphasis history as in one long run. Errors,
bits and supply energy add up over the decks. The eyes pool both decks' samples at their own
decision instants, and the width folds each deck on its own UI grid with the two overlaid. The
model's eye is taken on the spans of symbols that the decks compared.

On commit 80a59aa the ff lane bench (`signoff sim signoff/akapam.toml lane --corner ff`,
schematic) took 26.8 minutes and 3,002 CPU s: block runs 477, logic 20, receive clock run 505,
model 33, staircase and lane 1,963 and measurement 4 CPU s. The decks took 970 and 980 CPU s
(111 and 113 CPU s a simulated ns) in 16.3 minutes, where the whole deck took 1,501 CPU s in
about 25 minutes on commit 8f01ebc. The split costs about 450 CPU s, or 30 %. The rows were 0 errors in 416 bits,
eye height 35.8 mV, eye width 0.425 UI, skew 1.05 ps, duty error 0.91 %, 0.237 pJ/b and RLM
0.975, with the model's eye at 44.1 mV and 0.421 UI.

The run-in does not settle deck b completely. Over deck b's run-in, the receive pad at
mid-symbol lies 13 mV off deck a's at the same program symbols in the first symbols and 1.8 mV
off in the last, and the transmit pad 2.4 mV low, falling off with a time constant of about
0.5 ns. The first compared symbols of deck b therefore still carry about 2 mV of start-up, which
the pooled eye can lose. Deck a's first PRBS symbols follow the de-emphasis write just as
closely, so one long run has a similar transient there. A second run-in word (deck a 9 words,
deck b 8) or a de-emphasis level that is on from time zero in deck b would remove it.
