# Lane: bit errors on the interim thresholds

The first tt lane on the interim codes (`tests/cases/lane_codes_tt.json`) decided 76 of the
416 compared bits wrong. The transmit pad carried every symbol right, and the eye at the
decision instants was open by 35.2 mV, so the slicers and their clocks were not at fault.

**Cause.** The interim thresholds (taps 11, 32 and 53) are the midpoints of the transmit
levels, 0.41, 0.525 and 0.64 V. Through the channel the PRBS levels close in towards the mean,
and at the decision instants the receive pad sits at about 0.43, 0.50, 0.57 and 0.64 V. The eye
centres are then at taps 21, 34 and 47. The low threshold lies below almost every symbol 0 and
the high one inside the spread of symbol 3, so most errors are 0 read as 1 and 3 read as 2.

**Fix.** The thresholds must be set at the tap nearest each eye centre. The lane bench now
takes them from the model's picks, and the interim codes file and its generator have been
removed. A second tt run with only the thresholds changed to 21, 34 and 47 decided every
bit right, and its other figures matched the first run within 0.3 mV and 0.01 ps.

**Runs.** Both are schematic (transistor) runs of `benches/lane.py` at tt:

| thresholds | codes file | bit errors |
|---|---|---|
| 11, 32, 53 | `tests/cases/lane_codes_tt.json` | 76 of 416 |
| 21, 34, 47 | the same with the thresholds changed (`--codes`) | 0 of 416 |
