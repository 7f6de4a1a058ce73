# Clock receiver: duty error with resistors low at ss

## Cause
The input pair's 4.5 kohm loads set its gain. At ss with resistors and capacitors -20 % they are
3.6 kohm, the pair's output swing falls from 136 to 95 mV peak to peak, and the self-biased
inverters behind the coupling capacitors see 110 mV instead of 157 mV. Their outputs then swing
only 0.18 to 0.45 V instead of 0.10 to 0.53 V, and the output buffer turns that partial swing
into a duty error of -1.98 ps, against -1.25 ps at the locked ss corner and a 1 ps budget. The
inverters' trip points hardly move (0.330 V against 0.324 V), so the weak DC path is not the
cause here. At ss, -10 C and 0.665 V the error is -1.43 ps.

Runs: `rxclock` bench through `make crossed` (schematic), and its code-0 deck rerun by hand at
ss and at ss with `rscale` and `cscale` 0.8 with the receiver's inner nodes saved (1.8 ns each).

With the strobe retimer clocked from the receiver's output, the `rxclock` bench gives -2.32 ps at
ss with R and C -20 %, -1.69 ps at ss, -10 C, 0.665 V and -1.56 ps at the locked ss corner
(`benches/crossed.py --bench ... rxclock ... --jobs 3` and `--locked`, benches of commit
92d2c76, schematic). In the `rxpath` runs at the same crossings the duty search ends inside
the trim's range and leaves the sampling clocks within 0.53 ps of quadrature.

## Fix
Not fixed. The receiver needs a gain that does not follow the resistor corner, for example a
second gain stage or loads that track the pair's current, and that reopens its duty at every
corner.
