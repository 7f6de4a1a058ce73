# Short benches: CPU time of dcdl, rxclock, slicer and mismatch

These four benches test small circuits (20 to 700 BSIM-CMG devices) many times over: 70 delay
line runs a corner, three clock paths, three slicer transients and 30 mismatch seeds. Almost
all of their time is device load, so the work that counts is Newton iterations, and it falls
only with fewer time points or fewer iterations a point. We changed no code, seed, corner,
trim, decision, measured figure or settling time, and no maximum step.

## Where the time went

Hand runs of each bench's decks at tt with `rusage all`, before the changes (schematic):

| deck | time points a run | Newton iterations a run | of them in the operating point | device load |
|---|---|---|---|---|
| dcdl, one code | 1,863 | 5,600 to 8,300 | 6 to 34 % (gmin stepping) | 92 % |
| rxclock path, one code | 4,676 | 14,213 | none (`uic`) | 90 % |
| slicer transient | 1,208 | 4,373 | 731 (gmin stepping) | 70 % |
| mismatch paths, one seed | 394 | 1,179 | 12 (nodesets) | 91 % |
| mismatch mux, one seed | 779 | 2,430 | none (`uic`) | 89 % |
| mismatch comparator, one step | 109 | 268 | 9 (nodesets) | 86 % |

Every deck except the comparator's runs at its maximum step nearly all the time (0.5 ps for
dcdl and rxclock, 1 ps for the slicer and the mismatch paths), so the steps stay as they are.

## What we kept

**Operating point (dcdl).** Each of the 70 runs started with `reset`, and its operating point
took dynamic gmin stepping: 360 to 490 iterations, and about 2,800 at code 63 with trims 2
and 3. The deck now has the nodesets of the mismatch path deck (the line's settled low state),
and the operating point takes 11 iterations. The ends deck at tt took 38,269 Newton
iterations against 51,479, and at ss 38,998 against 53,906, with every result row the same to
six digits.

**Operating point (slicer).** Each transient's operating point took gmin stepping as well,
731 Newton iterations at tt and 971 at ff, a sixth of the run. Nodesets on the slicers and
latches alone did not help, because the difficult nodes are the unselected branches of the
three ladder select trees, which float. The static deck now prints every node (`print all`),
and the transient decks start from its 268 ladder nodes, every slicer in reset and every latch
with q high, which is where gmin stepping ended at tt and ff. The operating point then takes
9 iterations. The bench's figures are the same at every corner. The first decision of two
slicers at ff moved (m0 from 21.68 to 21.62 ps, m1 from 21.28 to 21.25 ps), so run m's resolve
line at ff reads 21.62 ps against 21.68 ps. Every later decision is the same to 0.01 ps. The
StrongARM's tail and x nodes float in reset, so where they start depends on the operating
point's tolerance (KLU moved the first decision of h0 by 0.54 ps).

**Stop times.** Each run now ends shortly after the last edge it reads:

| bench | stop before | stop after | last edge read |
|---|---|---|---|
| dcdl | 900 ps | 800 ps | fourth ck rise, 755 ps at ss, trim 3, code 63 |
| rxclock path | 2.2 ns | 1.8 ns | first slicer clock rise after 1.5 ns, before 1.71 ns since they repeat every 200 ps |
| slicer | 1,060 ps | 970 ps | end of the decision window after the last phase-3 edge, 956 ps |
| mismatch paths | 360 ps | 340 ps | ckb of line 3 at trim 3, code 63 in the nominal pick, 325 ps |

The slicer change needed one more step. `decisions()` looked for an output crossing up to a
whole period after each clock edge, so the run went on 200 ps past the last edge. A StrongARM
resets when its clock falls, so the bench now gives it the clock's high half period (100 ps).
The decisions and resolve times are the same, since every slicer decides within 38 ps. The
rxclock receiver duty is a mean over every cycle after 1.2 ns; cutting the ss code 0 waves at
1.8 ns instead of 2.2 ns moves it by 0.0009 ps.

**KLU (mismatch paths, rxclock).** On the mismatch path deck (895 equations) KLU gave every
delay to the last printed digit, and three runs each way took 12.3 CPU s against 14.2 s. The
rxclock path deck (731 equations, started with `uic`, so no operating point for KLU to move)
uses it too, but its share there was not measured apart from the other two changes.

**Tanh pad clock (rxclock).** The pad source of the receive clock path is now a B source with
tanh edges of the 10-90 % time (9.6 ps) and middle of the 12 ps ramp it replaces
(`akapam.lane.smooth_clock`, which now takes the edge time and a low level). Its four PULSE
corners every 100 ps each cut the step to a tenth; without them the ff run takes 1,201 time
points from 1.2 to 1.8 ns against 1,272. The twelve path delays from the pad move by +0.01 to
+0.03 ps, because they are timed from the pad's mid-level crossing, and the tanh edge through
the 40 ohm and 1.65 pF low-pass reaches it with a slightly different shape. The strobe delays,
duty, quadrature and edge rates move by 0.02 ps or less.

## What we tried and dropped

- **KLU on the small decks.** The dcdl deck has 132 equations and the comparator deck 22
  devices. Twelve comparator decks each way took 8.0 CPU s with KLU against 7.7 s without, and the dcdl
  ends deck was no faster either.
- **KLU on the slicer.** It changed where the operating point's floating nodes landed: at
  ff the first decision of slicer h0 resolved in 24.31 ps against 24.85 ps, and `resolve_ps`
  moved by 0.54 ps.
- **Tanh clocks on the delay line.** They saved 3 % of the time points but moved the insertion
  delay by up to 0.038 ps (ss), since the input inverter sees a different edge shape.
- **Tanh clocks on the slicers and the comparator.** The StrongARM's trip point and resolve time
  depend on the clock edge's shape: one slicer_h comparator search ended at 5.1 mV against
  3.6 mV, and in the slicer bench the pad kick moved by 0.08 mV and one run's resolve time by
  0.14 ps.
- **Tanh clocks on the mismatch mux.** The mux delays moved by up to 0.27 ps, and KLU did not
  help this 56-device deck.

## Runs

"Before" is commit 560ce47 run from a copy of its tree and "after" is this branch's bench code
(commit f67fc37), each by `signoff sim signoff/akapam.toml BENCH --corner C`, schematic. The
pairs ran side by side where the three slots allowed, but the machine was shared with other
simulations and its speed varied by a fifth or more between runs: in the mismatch pair, the
mux and comparator groups, whose decks did not change, took 33.0 and 69.1 CPU s after against
41.6 and 88.7 s before. The work counts are the firmer measure.

| bench | tt before | tt after | ss before | ss after | ff before | ff after | total before | total after |
|---|---|---|---|---|---|---|---|---|
| dcdl | 177 | 137 | 183 | 156 | 215 | 130 | 575 | 423 |
| rxclock | 135 | 102 | 124 | 78 | 114 | 104 | 373 | 284 |
| slicer | 111 | 90 | 109 | 86 | 146 | 76 | 366 | 252 |
| mismatch | 268 | 204 | | | | | 268 | 204 |

The four benches took 1,582 CPU s before and 1,163 s after (26 % less) in these runs. By the
work counts, which do not depend on the machine, the cut is 26 to 28 % for dcdl (Newton
iterations of the ends deck at tt and ss), 23 % for rxclock (time points), about a quarter for
the slicer (the operating point and 8 % of the time points) and 6 % for the mismatch paths
(iterations) plus what KLU gives there, so about 23 % in all. That is short of a third.

Every printed figure is the same before and after at tt, ss and ff (mismatch at tt: all 30
seed lines and every figure), except the rxclock path delays noted above, which move by 0.01
to 0.03 ps, and the slicer's run m resolve line at ff. In the rxclock runs the receiver duty
at ff, the quadrature error at tt and the buffer edges and strobe delays move by 0.01 or
0.02 ps, in the last printed digit.
