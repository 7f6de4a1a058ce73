# Model: the receive clock path from the clock lane's own pad

The model's decision instants used to come from the `strobe` block run alone: the receive clock
path fed an exact 50 % clock from a 40 ohm source, the clock receiver against a fixed 0.75 VDD
reference, five strobe codes, and straight lines between them. The lane's clock pad has the
clock lane's own duty and edges at the logic's codes, the receiver compares against the ladder's
middle tap, and the strobe line steps by whole thermometer segments, so neither the pad nor the
interpolation was the lane's.

**Run.** The five-code table now only picks a first strobe code. The `rx_clock` block run then
sends 1010 from the clock lane (`ck_slice` at the codes and trim the logic found on the plant)
through its channel into the receive clock pad with its termination, and seven copies of the
receive clock path hang on that pad, each at its own strobe code. Every clock receiver takes the
middle tap of a reference ladder set to the first pick's thresholds. The codes are spaced by the
whole number of codes nearest 2 ps of path delay on the five-code table (2 codes at ss, 3 at tt
and ff) and centred on the first pick, moved inside 0 to 127 near the ends. The clock lane's
receive edges and the path delays then both come from this run, and the final pick chooses only
among the seven codes. The log lists the codes covered, and a pick at either end of them is
logged too.

Each copy's receiver input loads the pad, so the pad carries six receivers more than in the
lane, a few fF on its 150 fF. Its edges came out within 0.7 ps at ss and 0.2 ps at tt and ff of
the clock-lane pad run moved to the logic's codes.

**Figures** (model bench, schematic, ss and ff on commit 076efcc, tt on commit 4584398). At ss
the first pick was 87 and the run covered 81 to 93 in steps of 2; at tt and ff the first picks
were 125 and 124 and the run covered 109 to 127 in steps of 3. Path delays of phases 0 to 3, pad
to slicer clock:

| corner, strobe | receive clock run (ps) | five-code table (ps) |
|---|---|---|
| ss, 81 | 334.03 331.67 334.30 332.00 | 333.39 330.58 333.38 330.57 |
| ss, 87 | 339.32 337.02 339.62 337.38 | 338.81 336.00 338.79 335.99 |
| ss, 93 | 345.09 342.75 345.39 343.06 | 344.22 341.42 344.21 341.41 |
| tt, 109 | 275.07 275.26 275.24 275.55 | 275.67 276.21 275.67 276.22 |
| tt, 118 | 281.16 281.49 281.34 281.69 | 282.04 282.69 282.04 282.69 |
| tt, 127 | 287.95 288.37 288.10 288.53 | 288.41 289.16 288.41 289.16 |
| ff, 109 | 222.67 224.34 222.73 224.73 | 223.71 226.56 223.71 226.56 |
| ff, 127 | 233.66 235.41 233.85 235.64 | 234.29 237.45 234.29 237.45 |

At ss the paths are 0.4 to 1.7 ps longer than the table gave, at tt 0.3 to 1.2 ps and at ff 0.3
to 2.4 ps shorter, the falling ones moving more at every corner. The sampling clocks at the
final pick are spaced:

| corner | final pick | receive clock run (ps) | five-code table (ps) |
|---|---|---|---|
| ss | 85 | 46.45 52.77 48.66 52.12 | 46.97 52.75 47.91 52.37 |
| tt | 124 | 49.91 49.49 51.08 49.52 | 50.39 48.96 51.36 49.29 |
| ff | 127 | 51.63 47.94 52.95 47.49 | 53.29 46.08 54.51 46.12 |

The ss lane on commit 9421628 (this model, schematic) logged 48.8, 52.6, 46.6 and 51.9 ps at
strobe 85, the same pattern with I and IB swapped by the divider's start-up phase, within 0.9 ps
of the model's. The final pick moved from 87 to 85 at ss, from 125 to 124 at tt and from 124 to
127 at ff, the top of the strobe range. At ss the model's PRBS-7 eye at the picks went from 39.4
mV (commit f70b6c3) to 38.3 mV. That ss lane decided 6 of 416 bits wrong with a 31.0 mV eye and
32.5 % height agreement, against 16 bits, 20.7 mV and 103.2 % at strobe 87 in the CI run of
commit 3fb5585. Its eye centre still sat 19.2 ps into the symbol and the slicers sampled at 25.0
ps, since the model leaves out the slicer's aperture.

**Cost.** 162, 169 and 182 CPU s at ss, tt and ff, after the logic, besides the 85 to 98 s of
the five-code run.
