# Receive clock: quadrature error of the sampling clocks

**Symptom.** In the lane the four sampling clocks came out 47.3, 51.9, 48.3 and 52.5 ps apart at
tt and 43.3, 55.2, 46.1 and 55.5 ps at ss, where they should be 50 ps. The divider takes I from
the rising edge of the 10 GHz clock and Q from its falling edge, so every picosecond of duty
error along the receive clock path lands on the I-to-Q spacing.

**Where it arises.** The `rxpath` bench feeds the whole receive clock path the way the lane's
clock pad does: a 40 ohm source from 0 to VDD with 12 ps edges and exactly 50 % duty, the
transmit pad, the clock's channel, the receive pad and termination, and the clock receiver
against the ladder's middle tap behind its 2 kohm source. It prints the duty error each block
adds at VDD/2 and the spacing of the four slicer clocks. Strobe code 64 with the new strobe line,
middle tap 33 at tt and ss and 35 at ff (the lane's picks):

| step (ps) | tt | ss | ff |
|---|---|---|---|
| pad high time at the middle tap, off 50 ps | +4.25 | -0.39 | +7.42 |
| clock receiver output, off 50 ps | -0.71 | -1.74 | +0.54 |
| strobe line adds | +1.94 | +0.46 | +2.31 |
| phase buffer, ck adds | -0.21 | -0.42 | -0.18 |
| phase buffer, ckb rise less ck fall | -0.97 | -1.82 | -0.60 |
| sampling clocks, I to Q and Q to IB | 50.28, 49.70 | 47.14, 52.84 | 52.30, 47.70 |
| worst quadrature error | 0.31 | 2.86 | 2.31 |

Over the strobe codes the worst quadrature error from the pad is:

| strobe code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.36 | 3.07 | 1.80 |
| 64 | 0.31 | 2.86 | 2.31 |
| 127 | 0.91 | 2.67 | 3.08 |

The threshold is not the main term. The middle tap sits 17 mV below the pad's own middle at
tt and 27 mV below it at ff, which alone would stretch the high time by 4 and 7 ps, but the
receiver's AC coupling puts its inverters at their own trip points, so the receiver output is
within 1.8 ps at every corner. What is left is the receiver's own -1.4 ps at ss, the phase
buffer's ckb rising up to 1.8 ps before ck falls, and the strobe line's own duty shift, which
grows with the slower edges the receiver gives it (+2.3 ps at ff).

On its own bench, fed by an inverter from a 50 % source, the strobe line lengthens the high
time by 1.2 to 2.6 ps at tt, 0.0 to 1.0 ps at ss and 1.6 to 3.0 ps at ff over the 128 codes, and
the four spacings stay within 0.8, 2.9 and 1.7 ps of 50 ps (strobe bench sweep, schematic). At ss
nearly all of the 2.9 ps is there at code 0, from the bench inverter's 48.9 % output and the
phase buffer.

**Open.** The whole path is not yet under 1 ps at ss and ff. The phase buffer is shared with the
transmitter, whose budget it was sized for, and under the divider's lighter load its skew is
1.8 ps at ss. The clock receiver's output stage and the strobe line's first stage need sizing
against each other at all three corners; a P-heavier receiver output (8 and 6 fins) made the
error worse at every corner (-4.4 ps at ss).

**Runs.** `benches/strobe.py rxpath` at tt, ss and ff, schematic, strobe code 64, about 25 CPU s
a run.
