# Clock receiver: duty error with resistors low at ss

## Cause
The receiver's output high time came out 1.09, 1.56 and 0.46 ps short of 50 ps at tt, ss and
ff, and 2.32 ps short at ss with resistors and capacitors -20 %, against the plan's 1 ps budget.
We traced it on the `rxclock` bench's code-0 deck with the inner nodes saved (schematic):

| node | ss | ss, R and C -20 % |
|---|---|---|
| pair output an, low to high (V) | 0.368 to 0.503 | 0.459 to 0.552 |
| pair output ap, peak to peak (mV) | 66 | 31 |
| inverter input xn, peak to peak (mV) | 157 | 110 |
| inverter output yn, low to high (V) | 0.105 to 0.528 | 0.180 to 0.452 |
| buffer zn, high time at VDD/2, off 50 ps | +0.86 | +1.46 |
| output, high time at VDD/2, off 50 ps | -1.56 | -2.32 |
| output 10-90 % rise and fall (ps) | 16.9, 13.7 | 18.2, 15.1 |

Three terms add up. The 3.6 kohm loads give the pair a smaller swing, so the inverters run a
partial swing that the first buffer turns into duty error. The weak DC path Rd pulls both
inverter inputs toward the pair's output level, which sits 0.11 V above their trip point at ss
and 0.18 V above it with resistors low, so yn sits low against the buffer's trip point. With
Rd raised tenfold, as a check only, the error fell to -1.11 ps at ss and -1.08 ps with
resistors low (and -0.30 ps at ff), so the DC path costs 0.45 and 1.24 ps there. The third term
is the output stage, whose 4-fin pull-up rises 3 ps slower than it falls into its load and
takes another 0.7 to 0.9 ps off the high time.

The error grew by 0.23 to 0.34 ps when the strobe line went to 26 stages with a 6/4-fin first
stage, which puts 10 gate fins on the receiver output instead of 4. With that first stage put
back to 2/2 fins the error is -1.28 ps at ss and -2.02 ps with resistors low. The strobe
retimer's 1-fin clock inverter costs only 0.04 to 0.05 ps: driving it from its own source gives
-1.52 and -2.27 ps. A stronger cross coupling (2 fins) latches the inverters and was dropped.

### At the lane's tap
In the `rxpath` bench the receiver sees the lane's tap, which at ff sits 38 mV below the pad's
middle. A comparator at that tap would stretch the high time by 11.15 ps. After the output stage
change (attempt 1) the receiver passed +1.43 ps of it, against +0.70 ps with the old output
stage, so the error there was over budget at ff and within it at tt and ss. The duty search
ended inside the trim and left the sampling clocks within 0.58 ps of quadrature. Before the change the receiver gave -0.73,
-1.78 and +0.70 ps at tt, ss and ff, and the search found codes 26/24/22, 40/39/39 and
17/13/10 (48/50/52 %):

| `rxpath` after attempt 1, pad duty 48, 50, 52 % | tt | ss | ff | ff, 105 C, 0.665 V | ff, R and C +20 % |
|---|---|---|---|---|---|
| tap below the pad's middle at 50 % (mV) | | | 38.0 | 32.1 | 4.7 |
| receiver duty error (ps) | -0.04, +0.27, +0.55 | -0.21, -0.21, -0.21 | +0.81, +1.43, +2.03 | +0.35, +0.80, +1.22 | +0.73, +0.62, +0.29 |
| duty trim code found | 18, 17, 15 | 25, 25, 25 | 12, 8, 4 | 15, 11, 9 | 19, 20, 21 |
| worst spacing off 50 ps before the search (ps) | 3.26 | 0.89 | 4.94 | 3.56 | 3.61 |
| worst spacing off 50 ps after the search (ps) | 0.38 | 0.38 | 0.12 | 0.55 | 0.58 |
| trim range at 50 % (ps) | 13.00 | 10.81 | 11.23 | 10.69 | 19.96 |
| strobe duty change, codes 0 to 127 (ps) | 1.24 | 1.15 | 1.20 | 1.30 | 1.13 |
| CPU (s) | 570 | 517 | 655 | 582 | 571 |

At ff the search ended 4 codes above the bottom of the trim at 52 % pad duty.

On the `rxclock` deck at ff with the reference 38 mV low, the error goes from +0.29 to +0.90 ps,
and with Rd raised tenfold from +0.44 to +0.74 ps (hand runs). The reference's offset is not the
whole story, though. In the lane at ff the pad's middle sits at 0.595 V, which is 0.81 VDD, while
the `rxclock` bench puts it at 0.75 VDD. A receiver that slices the pad at its own mean still
gave +1.28 ps there (attempt 2), and the `rxclock` deck with the pad raised 44 mV shows why. At
that common mode the receiver draws 9 % more current, the pair's outputs sit 33 to 42 mV lower,
the swing at an drops from 164 to 135 mV (without Rd) and the error rises to +1.27 ps with the
reference at the pad's mean (hand runs at ff, pad raised 44 mV):

| receiver | reference at the pad's mean | reference 38 mV below it |
|---|---|---|
| attempt 1 (6/5-fin output stage) | | +1.74 |
| pair against the pad's low-passed mean (attempt 2, two-section filter) | +1.27 | vref unused |
| the same without Rd | +1.37 | |
| clock ac coupled onto vref (attempt 3) | | +0.35 |

So the pair's error follows its input common mode by about 20 fs per mV at ff, and Rd is not
what sets it at that level.

With the pad held at VDD and no clock, the receiver does not settle. The cross-coupled
inverters and their feedback resistors toggle the output at about 4 GHz from 1 to 5 ns at ss,
with the old output stage as well, so the DC path does not give the defined idle output it was
added for. It looks like a relaxation oscillator: above 1 GHz Cc holds each inverter input,
the cross coupling latches the two inverters, and Rf then pulls each input across its trip.
Rd at 15 times Rf is far too weak to hold an input on one side. Without the cross coupling the
error at ss with resistors low is -9.72 ps (hand run with attempt 2's input), so the coupling
stays. The toggling is a fault of its own and is not fixed (see Runs for the idle check after
attempt 3).

## Fix
One change is kept. The output stage went from 4/4 to 6/5 fins (pull-up/pull-down). Its rise
now matches its fall within 0.8 ps at every corner, and with this change alone the error was
within 0.51 ps at tt, ss, ff and every crossing. Both edges into the strobe line are faster than
before at every corner, and the receiver's supply current rises by 1.4 to 2.0 uA (hand runs,
code 0, output 10-90 % times):

| corner | current before (uA) | after (uA) | rise, fall before (ps) | after (ps) |
|---|---|---|---|---|
| tt | 177.4 | 179.1 | 11.6, 9.9 | 8.9, 8.9 |
| ss | 130.3 | 131.9 | 16.9, 13.7 | 13.1, 12.5 |
| ff | 245.5 | 247.5 | 8.9, 8.0 | 6.8, 7.1 |
| ss, -10 C, 0.735 V | 162.5 | 164.0 | 12.5, 10.6 | 9.4, 9.4 |
| ss, -10 C, 0.665 V | 126.3 | 127.7 | 13.7, 11.5 | 10.4, 10.2 |
| ff, 105 C, 0.665 V | 197.8 | 199.8 | 11.7, 10.1 | 9.2, 9.2 |
| ff, R and C +20 % | 232.2 | 234.2 | 8.9, 7.9 | 6.7, 7.0 |
| ss, R and C -20 % | 133.6 | 135.3 | 18.2, 15.1 | 14.9, 14.1 |

The DC path's pull and the pair's swing are still there. They now spread the error by about
0.8 ps across the corners instead of setting it.

At the lane's tap the error is still over budget at ff, +1.43 ps at a 50 % pad (`rxpath`,
commit 80b4446). The third attempt below took that out and was then dropped, because of how slowly
it settles. In it the clock is ac coupled onto the pair's gate (Cin 10 fF, Rin 15 kohm to vref),
and the other gate stays at vref. The pair slices the clock at its own mean, so the tap's offset drops out,
and vref sets only the pair's common mode, which the ladder's tap 33 holds at 0.758 VDD at every
corner. In the lane at ff that is 0.557 V, close to the 0.551 V the `rxclock` bench runs at,
instead of the pad's 0.595 V. A 48 % or 52 % pad now comes out nearer 50 %, because the mean
moves with the duty. The supply current is unchanged within 0.6 uA (hand runs), and the path
from pad to sampling clock on `rxclock` is 0.6 to 2.8 ps shorter. The clock drives about 6 uA at 10 GHz
through Rin into vref, which in the lane the ladder's 4 pF decoupling holds to some 25 uV (estimate). The
`rxpath` figures with both changes (commit debbe59, schematic):

| `rxpath`, pad duty 48, 50, 52 % | tt | ss | ff | ff, 105 C, 0.665 V | ff, R and C +20 % |
|---|---|---|---|---|---|
| tap below the pad's middle at 50 % (mV) | 16.6 | -1.6 | 38.0 | 32.1 | 4.7 |
| receiver duty error (ps) | -0.36, -0.14, +0.08 | -0.25, -0.36, -0.48 | -0.34, +0.23, +0.83 | -0.40, +0.02, +0.46 | +0.30, +0.31, +0.29 |
| duty trim code found | 21, 20, 18 | 31, 33, 34 | 18, 15, 12 | 22, 20, 17 | 22, 22, 22 |
| worst spacing off 50 ps before the search (ps) | 2.58 | 0.90 | 3.56 | 2.59 | 3.16 |
| worst spacing off 50 ps after the search (ps) | 0.48 | 0.61 | 0.24 | 0.10 | 0.51 |
| trim range at 50 % (ps) | 13.03 | 10.58 | 11.21 | 10.72 | 20.02 |
| strobe duty change, codes 0 to 127 (ps) | 1.16 | 0.50 | 1.20 | 1.27 | 0.97 |
| CPU (s) | 426 | 398 | 560 | 412 | 416 |

The search ends inside the trim at every corner, at least 12 codes from either end. At ss with
a 48 % pad the sensor reads -0.09 and +0.04 ps at codes 31 and 32, and the worst spacing after
the search (from the fourth sampling clock back to the first) is 0.61 ps, against 0.47 ps before
it. That is within the 1 ps budget.

The ac coupled receiver takes about 2 ns at ss to settle its duty from start-up. The model
bench's strobe run reads the sampling clocks from 1.3 ns and its receive clock run reads them
early as well. With the slicer trim and the parallel-leg duty trim merged too, the lane bench at
ss (`signoff sim signoff/akapam.toml lane`, schematic) met every row, but its receive clock run
spaced the sampling clocks 47.6 to 51.8 ps, 1.6 to 2.4 ps off the lane decks' own 49.3 to 50.7 ps
at the same codes, so the runs that set the plant's duty trim table no longer see the settled
receiver. At ff the lane decks spaced the clocks 51.5, 48.9, 51.2 and 48.5 ps. A receiver that
settles this slowly needs longer start-up in every bench that reads the receive clock, which the
lane bench's CPU budget does not leave, so the ac coupling was taken out again and the receiver
is attempt 1's. With attempt 1 (commit ccf7272, lane benches by hand) the lane decks
space the clocks 49.6, 50.1, 49.9 and 50.4 ps at ff and 50.5, 48.6, 51.5 and 49.4 ps at ss, where
the receive clock run agrees with the decks within 0.5 ps. At ss the I and IB halves differ by
about 1 ps, which no duty trim code takes out, and the model's pick is about 0.5 ps off.

## Attempts
1. Output stage 4/4 to 6/5 fins (commit 80b4446, `rxclock` bench, schematic). Kept.

| corner | before (ps) | attempt 1 (ps) | CPU (s) |
|---|---|---|---|
| tt | -1.09 | -0.09 | 81 |
| ss | -1.56 | +0.04 | 77 |
| ff | -0.46 | +0.29 | 73 |
| ss, -10 C, 0.735 V | -1.10 | -0.05 | 66 |
| ss, -10 C, 0.665 V | -1.69 | -0.50 | 67 |
| ff, 105 C, 0.665 V | -1.03 | +0.01 | 82 |
| ff, R and C +20 % | -0.53 | +0.18 | 76 |
| ss, R and C -20 % | -2.32 | -0.51 | 75 |

2. Pair against the pad's own low-passed mean (uncommitted tree on branch clock-receiver, `rxpath`
at ff and the `rxclock` code-0 deck by hand, schematic). Missed. The reference gate took the
pad through 10 kohm with 10 fF to VSS, and vref was left unused. The filter's 10 GHz ripple on
the reference gate cost up to 0.7 ps (+0.89 ps at ff with R and C +20 %), and two sections of
6 kohm and 10 fF to VDD brought that corner back to +0.37 ps. The error at the lane's tap barely
moved, though: +0.55, +1.28 and +1.98 ps at 48, 50 and 52 % pad duty at ff (against +0.81,
+1.43 and +2.03 ps after attempt 1), since the pair then runs at the pad's own common mode (see
Cause). The netlist went back to attempt 1's sizes.
3. Clock ac coupled onto vref, Cin 10 fF and Rin 15 kohm (commit debbe59, `rxclock` and `rxpath`
benches, schematic). Met the figure, then dropped for its settling (Fix). The `rxpath` figures
are in Fix.

| `rxclock` | attempt 1 (ps) | attempt 2, hand (ps) | attempt 3 (ps) | attempt 3 CPU (s) |
|---|---|---|---|---|
| tt | -0.09 | -0.01 | -0.03 | 73 |
| ss | +0.04 | +0.13 | +0.27 | 85 |
| ff | +0.29 | +0.37 | +0.25 | 92 |
| ss, -10 C, 0.735 V | -0.05 | +0.05 | +0.17 | 76 |
| ss, -10 C, 0.665 V | -0.50 | -0.40 | -0.25 | 80 |
| ff, 105 C, 0.665 V | +0.01 | +0.13 | +0.03 | 73 |
| ff, R and C +20 % | +0.18 | +0.37 | +0.35 | 70 |
| ss, R and C -20 % | -0.51 | -0.39 | -0.54 | 65 |
| `rxpath` at ff, pad 48, 50, 52 % | +0.81, +1.43, +2.03 | +0.55, +1.28, +1.98 | -0.34, +0.23, +0.83 | 560 |

The attempt 2 column of `rxclock` is the two-section filter by hand; its `rxpath` row is the
single section (484 CPU s).

## Runs
The "before" column is the crossed-corner record on the benches of commit 92d2c76 (schematic),
reproduced by hand at every corner and crossing. Attempt 1 is `signoff sim signoff/akapam.toml
rxclock --corner C [--at ...]` on commit 80b4446, one run per row, and the `rxpath` table is
`signoff sim signoff/akapam.toml rxpath --corner C [--at ...]` on the same commit (schematic).
The node table, the supply currents and the checks on Rd, the retimer and the strobe line's
first stage are the `rxclock` code-0 deck run by hand with the inner nodes saved and the
receiver on its own supply source (22 to 35 CPU s each). The idle check is the same deck with
the pad source held at VDD, run to 5 ns (102 CPU s). Attempt 2's `rxpath` run is `signoff sim
signoff/akapam.toml rxpath --corner ff` on the uncommitted tree on branch clock-receiver, and
its `rxclock` figures are the code-0 deck by hand. Attempt 3's runs are the same commands as
attempt 1's on commit debbe59, and the common-mode table in Cause is the code-0 deck by hand with the pad
source raised 88 mV, which puts the pad's middle 44 mV higher (20 to 27 CPU s each).

After attempt 3 the idle check still toggles: 8 crossings a nanosecond at ss (about 4 GHz) and
16 at ff (about 8 GHz), from 1 to 5 ns (59 and 64 CPU s). With the clock ac coupled, an idle pad
balances the pair, so no input path can define the idle level. That needs a change to the
inverter stage, or a clock-loss detector, and stays open.

Cin and Rin also set how fast the receiver settles, and at ss that is slower than the benches
allow for. On the code-0 deck run to 3 ns at ss (hand runs, schematic, CPU time not recorded)
the error cycle by cycle falls from +0.85 ps at 1.06 ns to +0.13 ps at 1.76 ns and ends at
+0.07 ps, so the `rxclock` figure of +0.27 ps at ss, taken from 1.2 to 1.8 ns, carries about
0.2 ps of start-up, and the `rxpath` figures at ss, taken from 1.0 ns, somewhat more. Attempt 1
settles by 0.9 ns at ss (+0.04 ps), and attempt 3 does so at ff (+0.24 ps from 1.3 ns on).
When the clock starts at 1 ns after the pad has idled at VDD, the first pulse is 11 ps (ss)
and 22 ps (ff) short, the next ones are up to 8 ps (ss) and 4 ps (ff) long, and the error is
within 1 ps about 1.0 ns (ss) and 0.5 ns (ff) after the clock starts. The lane and the model bench were not run. The lane starts its slicer sweep 8 UI after the
clock starts, and the model's receive clock run reads from 1.2 ns, so both will see some of
this settling at ss. A shorter Rin (7.5 kohm would halve the time) was not tried.

The `rxclock` path quadrature error, which has no duty trim, moved to 0.47 ps at ss and 0.02 ps
with resistors low, and to 1.01 and 1.35 ps at tt and ff, because the strobe line's own positive
duty shift is no longer offset by the receiver. After attempt 3 it is 1.13, 0.72 and 1.31 ps at
tt, ss and ff, and 1.58, 1.21, 0.78, 1.37 and 0.05 ps at the five crossings in the order of the
table above (1.17, 0.91, 0.75, 1.22 and 0.02 ps after attempt 1). It now misses 1 ps also at
ss, -10 C, 0.665 V. In the real path the duty trim takes it out, as `rxpath` shows.
