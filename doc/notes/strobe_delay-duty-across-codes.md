# Strobe line: duty change across codes

**Cause.** The line's own duty moved 1.16, 0.48 and 1.35 ps from code 0 to 127 at tt, ss and ff
(`rxpath`, commit 90f5e2b), against the plan's budget of 0.5 ps. Nearly all of it comes from the
thermometer segments. We read the high time at every odd stage of the line on the strobe bench
(codes 0, 64, 112 and 127). The fine bits move it by up to 0.4 ps inside their first seven stages
but leave only 0.1 to 0.16 ps at stage 7. Each segment that turns on then lengthens the high time
behind it by about 0.155 ps at tt and ff and 0.08 ps at ss, and the output stages add nothing.

| high time less its code-0 value (ps), code 127 | tt | ss | ff |
|---|---|---|---|
| stage 7, after the fine bits | +0.16 | +0.06 | +0.10 |
| stage 23, after the seven segments | +1.17 | +0.84 | +1.19 |
| line output | +1.36 | +0.73 | +1.38 |

A segment loads one even and one odd stage equally. An edge crosses one of them rising and the
other falling, so to first order a balanced pair delays both edges alike, and the 0.155 ps is
what is left, 1.4 % of the segment's delay. A unit moved from the odd to the even stage of a
segment delays the rising output edge more and the falling one less, since the even stages fall
while the output rises and the 4-fin NMOS pull-down is slower per fF than the 6-fin PMOS
pull-up. The same unit moved keeps the segment's weight, so the steps barely change.

**Fix.** Segments 1 to 5 now put 12 units on their even stage and 10 on their odd one, segment
6 keeps 11 and 11, and segment 7 has 13 and 10 (its one extra unit sets the carry into it, as
"Strobe line: the carry into the last segment" describes). Moving a unit takes out about 0.16 ps
a segment at tt but 0.13 ps at ss, where the segments added only 0.07 ps each, so moving one in
every segment swung ss past zero. With 6.5 units moved over the seven segments the figure is
0.17, 0.38 and 0.33 ps at tt, ss and ff (`rxpath`), ss now on the other side of zero.

## Attempts

Each attempt was run on `rxpath`, which prints the figure of the budget row, at the three locked
corners and the crossings. Attempt 1 was screened first on the strobe bench (`benches/strobe.py
sweep --codes`, rising and falling delay at codes 0, 15, 16, 64, 95, 96, 111, 112 and 127, whose
difference is the line's high time less the input's). Duty change is the largest less the
smallest of the line's added high time at codes 0, 64 and 127, in ps, with the line's added high
time at those codes in brackets.

| attempt | segments (even and odd units) |
|---|---|
| before | 11 and 11 in every segment (commit 90f5e2b) |
| 1 | 12 and 10 in segments 1 to 6, 13 and 10 in segment 7 |
| 2 | 12 and 10 in segments 1 to 5, 11 and 11 in segment 6, 12 and 11 in segment 7 |
| 3 (kept) | as attempt 2, with 13 and 10 in segment 7 |

| corner or crossing | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tt | 1.16 | 0.04 (1.44, 1.40, 1.42) | 0.31 (1.48, 1.44, 1.76) | 0.17 (1.46, 1.42, 1.60) |
| ss | 0.48 | 0.50 (0.96, 0.76, 0.46) | 0.27 (1.00, 0.80, 0.73) | 0.38 (0.98, 0.78, 0.61) |
| ff | 1.35 | not run | 0.48 (1.47, 1.54, 1.95) | 0.33 (1.45, 1.52, 1.77) |
| ss_cold_high | not run | not run | 0.29 (1.61, 1.41, 1.70) | 0.21 (1.58, 1.38, 1.51) |
| ss_cold_low | not run | not run | 0.26 (1.61, 1.39, 1.66) | 0.22 (1.58, 1.36, 1.46) |
| ss_passives_low | not run | not run | 0.05 (1.05, 1.04, 1.10) | 0.05 (1.03, 1.02, 0.99) |
| ff_hot_low | not run | not run | 0.52 (1.27, 1.43, 1.80) | 0.42 (1.25, 1.41, 1.68) |
| ff_passives_high | not run | not run | 0.32 (1.44, 1.32, 1.64) | 0.15 (1.42, 1.30, 1.45) |

On the strobe bench attempt 1 gave 0.09, 0.32 and 0.04 ps at tt, ss and ff against 1.35, 0.71 and
1.35 ps with the segments balanced, but on `rxpath` it swung ss to 0.50 ps, the added high time
now falling with the code. Attempt 2 moved two units fewer and sat 0.31 and 0.27 ps off at tt and
ss on opposite sides, but the ff corners moved less per unit and it missed at ff_hot_low by
0.02 ps. Attempt 3 moves one more unit into segment 7 alone, which only code 127 sees among the
three codes.

The ss_passives_low crossing (filter capacitors 20 % smaller) reads 0.2 ps less than ss itself.
The two slots of a segment share their gate filter nodes, and their stages' opposite edges kick
those nodes within a stage delay of each other, so part of each segment's duty comes through the
gate filters. We have not taken this further.

Attempt 3 meets the budget at every corner and crossing, 0.42 ps at worst (ff_hot_low), and
is kept. The sampling clocks' worst quadrature error after the duty search is 0.10 to 0.48 ps on
these runs, under its 1 ps budget. On the strobe bench it gives 0.24, 0.20 and 0.20 ps at tt, ss and ff over
codes 0, 64 and 127. Over the 17 codes of the carry runs the line's added high time still spans
0.40, 0.46 and 0.45 ps at tt, ss and ff, and over all 128 codes at ss 0.59 ps, because the fine
bits move it by up to 0.3 ps inside a segment. The budget row reads codes 0, 64 and 127 only, and
across every code the line is still just over 0.5 ps at ss on the strobe bench.

## Runs

Schematic throughout, on the uncommitted tree of branch strobe (attempt 3 with the netlist of
commit b025e0e). `rxpath`: `signoff sim
signoff/akapam.toml rxpath --corner C [--at ...] --out build/runs/NAME`, 360 to 620 CPU s a run
(attempt 1: tt 623, ss 586; attempt 2: tt 614, ss 586, ff 557, ss_cold_high 514, ss_cold_low
448, ss_passives_low 448, ff_hot_low 455, ff_passives_high 473; attempt 3: tt 406, ss 524, ff 420,
ss_cold_high 398, ss_cold_low 379, ss_passives_low 363, ff_hot_low 527, ff_passives_high 401).
The "before" column is the budget row's own figure from commit 90f5e2b. Strobe bench runs take about 12 CPU s
a code.
