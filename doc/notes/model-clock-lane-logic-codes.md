# Model: the clock lane's plant entry away from its run codes

With the clock lane's half-period knobs in the logic, the lane at ss read the clock lane's half
periods as 47.93, 50.35, 49.67 and 52.04 ps, 2.08 % against the 2 % duty row. The plant file
had put them at 49.36, 49.58, 50.43 and 50.62 ps at the same codes (55, 32, 29, 6).

**Cause.** The plant's clock lane entry came from the clock lane's pad run at the run codes
(50, 32, 32, 13 at ss), and the plant moves each edge by the delay table alone to reach other
codes. At ss the 1-UI pulses of the 1010 do not settle, so an edge also moves with the width of
the pulse before it (see *Model: clock-lane edges depended on the uncorrected pulse widths*),
and the logic moved Q, IB and QB by 5 to 12 codes against I. The same pad run by hand at the logic's codes read
47.72, 50.56, 49.50 and 52.24 ps at 0.75 VDD, within 0.22 ps of the lane. So the lane's clock
lane was right and the plant was not.

**Fix.** The model bench repeats the clock lane's pad run at the codes the logic found on the
first plant file, takes the clock lane's plant entry from it and closes the logic again. The
second run costs 13 to 16 CPU s at ss. The DQ pins keep their entries and their codes.

| ss | clock lane codes | half periods at the pad from R0 (ps) | worst (%) |
|---|---|---|---|
| lane, plant from the run codes | 55, 32, 29, 6 | 47.93, 50.35, 49.67, 52.04 | 2.08 |
| plant from the run codes | 55, 32, 29, 6 | 49.36, 49.58, 50.43, 50.62 | 0.64 |
| plant from the pad run at the logic's codes | 54, 34, 30, 7 | 49.83, 49.31, 50.31, 50.55 | 0.69 |
| lane, plant from the pad run at the logic's codes | 54, 34, 30, 7 | 49.47, 49.75, 49.70, 51.08 | 1.08 |

The lane rows are `signoff sim signoff/akapam.toml lane --corner ss` on commit 186524d and on
commit 6350176 (schematic, deck a). The plant rows are the model bench inside those runs (model)
and reckon the edges at the transmit pad's mid-swing, 0.487 V at ss, where the lane reads
0.75 VDD (0.499 V). At 0.487 V the second lane run reads 50.28, 48.96, 50.50 and 50.27 ps, so
about 0.45 ps of disagreement is left between plant and lane after the second pad run.
