# Clock lane: half periods left unequal by the DQ pins' knobs

The clock lane used the DQ pins' I duty and Q duty knobs and a phase knob aimed at
`T1 - T0 = 50 ps - a`. The receive divider takes every 10 GHz edge of the clock lane's 1010, so
what matters there is each of the four pad half periods, `F1 - R0`, `R2 - F1`, `F3 - R2` and
`R0 + 200 - F3`. Nothing held them. The lane's duty row read the clock lane as mean high time
over mean period, so two periods of 101.4 and 98.6 ps with the same high time read as 50 %.

**Cause.** Each of the three nulls lands within half a step of its own target, but `T3 - T2`
is `T1 + (T3 - T1) - (T2 - T0) - T0`, so it takes the errors of all three. With the bench errors
and Q, IB and QB -2.5, -0.8 and +2.7 ps off, falls 1.2 ps late and the same I code, the DQ knobs
solved exactly leave half periods of 50.20, 49.69, 50.51 and 49.60 ps at tt, 1.25 steps off
50 ps.

**Fix.** On the clock lane knob 0 still makes the two 10 GHz periods equal (1100 against 0011),
and knobs 1 and 2 now move QB and Q alone. Each compares the two 25 % pulses on either side of
its boundary, 0010 against 0001 and 1000 against 0100, with the asymmetry reading `a1 + a2`
added so that the pad's high and low times are nulled rather than the slot widths. Both read
only T0 and T2, so one pass in order is enough, and every half period lands within three
quarters of a step of 50 ps from quantisation. The lane's duty figure now takes the worst of the
four half periods against 50 ps, in % of 100 ps, read over four words or more, and the plant's
clock duty does the same.

| run | clock lane half periods from R0 (ps) | worst (%) |
|---|---|---|
| `clock_half_periods` case, knobs as built | 49.79, 50.09, 50.10, 50.01 | 0.21 |
| same plant, DQ knobs solved exactly from the same I code | 50.20, 49.69, 50.51, 49.60 | 0.51 |
| model plant at tt, previous logic | 49.70, 49.67, 50.68, 49.95 | 0.68 |
| model plant at tt, logic as built | 49.70, 49.67, 50.28, 50.35 | 0.35 |
| model plant at ss, previous logic | 48.94, 50.01, 50.86, 50.20 | 1.07 |
| model plant at ss, logic as built | 49.36, 49.58, 50.43, 50.62 | 0.64 |

The case is from `signoff sim signoff/akapam.toml logic --corner tt` (`python3 tb/run.py`) on
commit 5cd8c62. The model rows put the logic of commit 0824d8e and of commit 9b8597e on the plant
files that `signoff sim signoff/akapam.toml model` wrote at tt (commit 9b8597e) and ss
(commit 186524d), through `tb/run.py`'s `correct`. They are model figures.

Unequal fall asymmetries leave two small terms. Knob 0 sets `T2 - T0` to 100 ps plus
`(a0 - a2) / 2`, and knob 1 adds `a1 + a2` where `a0 + a3` would be exact. At the ss plant they
are 0.44 and 0.14 ps a half period, most of the 0.64 % above.

In the lane (schematic) the clock lane's half periods read as follows. The lane reads the pad at
0.75 VDD, which lies 14, 12 and 18 mV above the 1010's mid-swing at tt, ss and ff, while the
detector's averages null the pad at about its mid-swing. At 0.75 VDD every high time therefore
reads 0.65 to 0.8 ps short.

| corner | codes | at 0.75 VDD (ps) | worst (%) | at mid-swing (ps) | worst (%) |
|---|---|---|---|---|---|
| tt | 53, 34, 31, 10 | 49.13, 50.09, 49.46, 51.32 | 1.32 | 49.82, 49.40, 50.15, 50.64 | 0.64 |
| ss | 54, 34, 30, 7 | 49.47, 49.75, 49.70, 51.08 | 1.08 | 50.28, 48.96, 50.50, 50.27 | 1.04 |
| ff | 53, 37, 32, 15 | 49.50, 49.85, 49.95, 50.69 | 0.69 | 50.15, 49.18, 50.62, 50.05 | 0.82 |

These are `signoff sim signoff/akapam.toml lane` at each corner on commit 6350176, deck a, and
the 0.75 VDD columns give the clock lane's part of the lane's duty figure. The mid-swing columns
read the same records with `akapam.measure.clock_half_periods` at the transmit pad's mid-level
from the corner's levels run (0.511, 0.487 and 0.533 V).

At ff the clock lane's Q code moved from 36 to 37 against commit 0824d8e. Its worst half period
at 0.75 VDD went from 0.90 to 0.69 %, and the lane's worst eye from 35.4 to 34.4 mV, which takes
the model's height agreement at ff from 24.5 to 28.4 % (`signoff sim signoff/akapam.toml lane
--corner ff` on commits 0824d8e and 6350176, schematic).

**On the three-bit trim.** With the delay line's three-bit trim the tt plant picks trim 3, and
at the offsets above the DQ knobs land on the same codes as the new ones (0.23 steps), so the
case no longer showed the stacking. Its offsets were moved to Q, IB and QB -1.15, 0 and +2.7 ps,
where the DQ knobs leave 1.17 steps and the new ones 0.51 (`python3 tb/run.py --cases
clock_half_periods`, model plant with the RTL in Icarus). Two other settings tried on the way
show that the three-quarter-step bound holds only for exact compares: at Q -2.8 ps the logic
left 0.94 steps and at Q -2.8 ps with IB -0.45 ps 0.79 steps, because the Q knob's null sat 0.28
to 0.36 of a step from a code and the detector's noise, six averages in each compare, took the
code on the far side. That is 0.39 ps at most, inside the 1.5 ps that the worst half period is
budgeted, so nothing was changed in the logic.

