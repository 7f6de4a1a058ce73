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

**Fix.** A duty trim (`duty_trim`, 6 bits) now sits between the strobe line and the phase
buffer, and the receiver's calibration sets it from a sensor behind the sampling clock buffer
that compares the I-to-Q pulse with the Q-to-IB pulse. The search runs after the transmit
correction and again at the strobe code the sweep chooses. The `rxpath` bench now drives the
path at 48, 50 and 52 % duty at the receive pad, runs the search on the sensor's reading with the
path's own transistors and prints the four spacings before and after it (strobe code 64, tap 33,
commit 90f5e2b, schematic):

| worst spacing off 50 ps | tt | ss | ff |
|---|---|---|---|
| before the search, trim at code 32 | 1.74 | 1.84 | 3.87 |
| after the search | 0.41 | 0.47 | 0.13 |
| codes found at 48, 50, 52 % | 26, 24, 22 | 40, 39, 39 | 17, 13, 10 |
| trim range on the path, codes 0 to 63 | 13.31 | 11.07 | 11.24 |

The clock receiver takes most of a pad duty error out itself, because its AC-coupled inverters
trip at the clock's own average: going from 48 to 52 % at the pad (4 ps) moves the spacing by
0.71 ps at tt, 0.07 ps at ss and 1.29 ps at ff. The trim adds 0.7 ps of high time at its middle code at tt, since its stage
is not symmetric, and the search takes that out with the rest.

Across the strobe codes the line's own duty still moves 1.16, 0.48 and 1.35 ps at tt, ss and ff
(codes 0 to 127, with the trim found at code 64), against 0.5 ps. With the trim held at the code
found at 64, the spacing is off by up to 0.98 ps at code 0, which is why the search runs again at
the chosen code. The phase buffer's ckb still rises 1.1, 2.0 and 0.7 ps before ck falls; the
search covers that too.

**Runs.** The first two tables are from `benches/strobe.py rxpath` before the trim was built
(schematic, strobe code 64, about 25 CPU s a run). The fix's figures are from `signoff sim
signoff/akapam.toml rxpath --corner C --out build/rxpath_C` at tt, ss and ff, schematic, 366, 373
and 359 CPU s.

**Lane at ss, later.** With the slicer trim plates, the parallel-leg duty trim, the receiver's
6/5-fin output stage and the rebalanced strobe segments, the CI run of commit 2e1782a spaces the
lane's sampling clocks 50.5, 48.6, 51.5 and 49.4 ps at ss (50.4, 50.4, 49.3, 49.9 at tt and 49.6,
50.1, 49.9, 50.4 at ff, schematic). The lane takes the duty trim code from the model's search on
the plant, not from the sensor. At ss the I-to-Q and IB-to-QB spacings differ by about 1 ps,
which no duty trim code takes out, and the model's pick (code 36) leaves the mean about 0.5 ps
high. The `rxpath` bench, where the sensor's search runs in transistors, leaves 0.50 ps at ss
(commit ccf7272). Not fixed: the plant's duty trim table is joined linearly through codes 0, 32
and 63 at strobe code 64, and the lane has no sensor search of its own.
