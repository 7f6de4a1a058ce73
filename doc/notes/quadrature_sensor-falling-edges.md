# Quadrature sensor: XOR gates read the sampling clocks' falling edges

**Symptom.** The first sensor was I XOR Q against I XOR QB, built from the four sampling clocks.
On its own bench, with bench I, Q, IB and QB through the sampling clock buffer, it nulled within
0.02 ps of exact quadrature. Behind the real divider in the `rxpath` bench at tt it read 0.49 ps
where the sampling clocks were 1.43 ps off (I-to-Q and IB-to-QB against 50 ps, averaged), and
the search left 0.61 ps (commit 15a19cf, schematic). With the gates' stacks in the other order
(commit 5dd607b) the same runs read 1.24 ps against 1.45 ps.

**Cause.** A level XOR of the four clocks switches on every edge, so its pulses run from one
clock's falling edge to another's rising edge. The slicers use only the rising edges. In the
divider, I falls when IB rises only to within the latch's own skew, which differs between the
latch written on ck and the one written on ckb, and the sampling clock buffer's fall differs from
its rise. The sensor carried that difference into its reading, and how much depended on which
device in each stack switched last.

**Fix.** Each pulse now starts on one clock's rising edge and ends on the next clock's rising
edge through an inverter: xa = not (Q and not IB) is low from Q to IB and xb = not (I and not Q)
from I to Q. xb is xa's circuit a quarter period earlier, so the gates' delays drop out at exact
quadrature. The pulses average about 3/4 VDD, inside the StrongARM's input range, and the
difference is 7 mV/ps at tt. Every sampling clock carries one inverter and one NAND input,
dummies where the logic needs none.

A NAND straight into the low-pass still read 0.49 ps short at a true -0.70 ps (rxpath at tt,
commit 57fdaee), because its high level was 0.62 V with one pull-up on and 0.66 V with both, and
which one conducts when depends on the falling edges again. Two inverters now follow each NAND,
so each output has one pull-up and one pull-down. The path runs by hand at tt then read 1.51 ps
at a true 1.41 ps and -0.49 ps at -0.70 ps (strobe code 64, duty trim codes 32 and 22).

On the sensor bench (one compare as wired and one swapped, after four of the low-pass's slow time
constants at ss) the sensor now reads 7.10, 6.61 and 7.50 mV/ps at tt, ss and ff, nulls within
0.010, 0.002 and 0.020 ps of exact quadrature, and both compares take the right sign at 0.25 ps
either way (tt and ss at commit 2c14f47, ff at commit e2781f0, the same cell). In the `rxpath`
runs of commit 90f5e2b the search ends with the spacing 0.41, 0.47 and 0.13 ps off at worst.

**Runs.** `signoff sim signoff/akapam.toml dutysensor --corner tt` and `rxpath --corner tt`,
schematic, and two `rxpath` path runs by hand.
