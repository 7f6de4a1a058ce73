# StrongARM: offset trim step over 1 mV with capacitors low

## Cause
A switched-off trim plate still couples to its x node through the fixed 0.15 fF wire estimate
on the plate, so a bit is worth about C squared over (C + 0.15 fF). For the small bits (11.5 to
46 aF) that is nearly quadratic in C, while the cells of the large bits are closer in size to
the wire and nearer linear. With capacitors -20 % the small bits therefore lose more of their
weight than the large ones, the lower bits no longer add up to the next one, and every carry
across an 8-code boundary jumps. On the first decision at the high threshold the normal steps are
0.41 to 0.50 mV, and the carries are 0.75 mV (7 to 8), 1.15 mV (15 to 16), 1.17 mV (31 to 32)
and 1.25 mV (63 to 64). The locked corners never pair capacitors -20 % with a slow or hot die.
At ff (also -20 %, but -10 C and 0.735 V) the largest step is 0.92 mV.

| crossing | largest step (mV) | smallest step (mV) | reach (mV, least side) |
|---|---|---|---|
| ss, -10 C, 0.735 V, +20 % | 0.764 | 0.545 | 28.2 |
| ss, -10 C, 0.665 V, +20 % | 0.702 | 0.452 | 25.3 |
| ff, 105 C, 0.665 V, -20 % | **1.092** | 0.405 | 21.9 |
| ff, -10 C, 0.735 V, +20 % | 0.733 | 0.452 | 27.1 |
| ss, 105 C, 0.665 V, -20 % | **1.248** | 0.405 | 22.7 |

The trim stays monotonic and reaches 4 sigma (17.3 mV) everywhere. Half the largest step is
what the calibration can leave, so 1.25 mV leaves up to 0.62 mV of offset against the 0.5 mV
that the slicer budget allows.

Runs: `benches/crossed.py --bench slicer --jobs 3` at commit 92d2c76 (schematic, `signoff sim
signoff/akapam.toml slicer` at each crossing, 351 to 381 CPU s a run).

## Fix
Not fixed. The small bits need their weight set against the cells at low `cscale`, for example
by drawing them from fractions of the same cell, and the step has to be checked again at tt,
ss, ff and both -20 % crossings. That changes every slicer and is more than a mend here.
