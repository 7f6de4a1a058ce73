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

## Fix
The output stage went from 4/4 to 6/5 fins (pull-up/pull-down). Its rise now matches its fall
within 0.8 ps at every corner, and the error is within 0.51 ps at tt, ss, ff and every crossing.
Both edges into the strobe line are faster than before at every corner, and the receiver's
supply current rises by 1.4 to 2.0 uA (hand runs, code 0, output 10-90 % times):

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

In the `rxpath` bench the receiver sees the lane's tap, which at ff sits 38 mV below the pad's
middle. A comparator at that tap would stretch the high time by 11.15 ps. The receiver passes
+1.43 ps of it, against +0.70 ps with the old output stage, so the error there is now over
budget at ff and within it at tt and ss. The duty search still ends inside the trim and leaves
the sampling clocks within 0.58 ps of quadrature. Before the change the receiver gave -0.73,
-1.78 and +0.70 ps at tt, ss and ff, and the search found codes 26/24/22, 40/39/39 and
17/13/10:

| `rxpath`, pad duty 48, 50, 52 % | tt | ss | ff | ff, 105 C, 0.665 V | ff, R and C +20 % |
|---|---|---|---|---|---|
| tap below the pad's middle at 50 % (mV) | | | 38.0 | 32.1 | 4.7 |
| receiver duty error (ps) | -0.04, +0.27, +0.55 | -0.21, -0.21, -0.21 | +0.81, +1.43, +2.03 | +0.35, +0.80, +1.22 | +0.73, +0.62, +0.29 |
| duty trim code found | 18, 17, 15 | 25, 25, 25 | 12, 8, 4 | 15, 11, 9 | 19, 20, 21 |
| worst spacing off 50 ps before the search (ps) | 3.26 | 0.89 | 4.94 | 3.56 | 3.61 |
| worst spacing off 50 ps after the search (ps) | 0.38 | 0.38 | 0.12 | 0.55 | 0.58 |
| trim range at 50 % (ps) | 13.00 | 10.81 | 11.23 | 10.69 | 19.96 |
| strobe duty change, codes 0 to 127 (ps) | 1.24 | 1.15 | 1.20 | 1.30 | 1.13 |
| CPU (s) | 570 | 517 | 655 | 582 | 571 |

At ff the search now ends 4 codes above the bottom of the trim at 52 % pad duty.

About half of that tap sensitivity is the DC path. On the `rxclock` deck at ff with the reference
38 mV low, the error goes from +0.29 to +0.90 ps, and with Rd raised tenfold from +0.44 to
+0.74 ps (hand runs). The rest comes from the input pair's unequal swing about an offset
threshold.

With the pad held at VDD and no clock, the receiver does not settle. The cross-coupled
inverters and their feedback resistors toggle the output at about 4 GHz from 1 to 5 ns at ss,
with the old output stage as well, so the DC path does not give the defined idle output it was
added for.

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

## Runs
The "before" column is the crossed-corner record on the benches of commit 92d2c76 (schematic),
reproduced by hand at every corner and crossing. Attempt 1 is `signoff sim signoff/akapam.toml
rxclock --corner C [--at ...]` on commit 80b4446, one run per row, and the `rxpath` table is
`signoff sim signoff/akapam.toml rxpath --corner C [--at ...]` on the same commit (schematic).
The node table, the supply currents and the checks on Rd, the retimer and the strobe line's
first stage are the `rxclock` code-0 deck run by hand with the inner nodes saved and the
receiver on its own supply source (22 to 35 CPU s each). The idle check is the same deck with
the pad source held at VDD, run to 5 ns (102 CPU s).

The `rxclock` path quadrature error, which has no duty trim, moved to 0.47 ps at ss and 0.02 ps
with resistors low, and to 1.01 and 1.35 ps at tt and ff, because the strobe line's own positive
duty shift is no longer offset by the receiver.
