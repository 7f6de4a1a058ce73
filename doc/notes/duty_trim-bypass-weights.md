# Duty trim: binary weights of the first sizings

**First attempt.** The trim stage's pull-up and pull-down each ran through six binary resistors
of 64 ohm times 1 to 32, each bypassed by a switch of 1 to 32 fins. At tt the code range was
20.1 ps, but the step from 31 to 32 was 7.4 ps and the smallest step 1.5 ps. A 1-fin PMOS has
7.4 kohm on, so the lower bits' switches hardly bypassed their resistors and those bits did
almost nothing, while the 32-fin switch shorted its 2 kohm completely.

**Second attempt.** The switches were turned round: the smallest resistor got the largest
switch (128 fins down to 4), so every switch has about the same on-resistance against its own
resistor and every bit keeps the same share of its resistor's weight. The steps came out near
0.23 ps at ss, but bit 5 carried only 29.3 steps against 32 (31 to 32 was -0.32 ps at ss and
-0.15 ps at ff), because the upper switches carry the largest drop and their on-resistance rises
with it.

**Fix.** The upper two switches got one fin more than half of the next lower one (9 and 5 fins)
and their resistors were trimmed (811 and 1615 ohm). With 52 ohm for the lowest bit, the duty
trim sweep gives the step from 31 to 32 as 0.16 ps at ss and 0.21 ps at ff, and every other
step 0.16 to 0.22 ps.

The `dutytrim` bench (I-to-Q at the phase buffer against the code) gives a largest step of
0.222, 0.221 and 0.217 ps (code 15 to 16) and a range of 12.37, 13.46 and 10.84 ps at tt, ss and
ff, monotonic at all three (tt at commit 5dd607b, ss and ff at commit 90f5e2b, the same cell).

**Runs.** Duty trim sweeps by hand at tt, ss and ff (64 copies of the trim, each behind a
strobe-line-like 16-fin driver and loaded with the phase buffer), schematic, then the `dutytrim`
bench.

**Later.** The series chain has since been replaced by parallel legs whose weights are binary by
construction, because the bypass weights still followed the switches at the crossed corners
(note *Duty trim: step over 0.25 ps at ff with resistors high*).
