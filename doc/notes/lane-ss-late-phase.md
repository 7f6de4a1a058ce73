# Lane: bit errors at ss from a late I phase, and at ff from a low threshold

The ss lane on the logic's codes and the model's picks decided 11 of 416 compared bits wrong,
although its worst eye at the decision instants was open by 21.2 mV. The tt lane on the same
kind of codes decided every bit right, and its eye agreed with the model within 5.6 %. At ss
the model put the eye at 37.4 mV, so the height agreement missed by 76.5 %.

**Where the errors are.** The 11 bits are in nine symbols, eight decided by slicer phase 0
and one by phase 2, and in every one the receive pad at the sampling clock's mid-crossing lies 8 to 25 mV on the
right side of its threshold. An ideal comparator at those instants and thresholds makes no
error on any phase. Moving the instants by a few picoseconds shows where the slicers decide:

| shift of the instants (ps) | -10 | -5 | 0 | +5 | +10 |
|---|---|---|---|---|---|
| ideal-comparator errors, phase 0 | 0 | 0 | 0 | 12 | 19 |
| differences from the slicers, phase 0 | 8 | 8 | 8 | 4 | 11 |
| ideal-comparator errors, phase 1 | 1 | 0 | 0 | 0 | 6 |

Phase 0 samples within 5 ps of the closing edge of its eye, and the strongarm, which resolves a
little after its clock crosses mid-swing, already sees the next transition. The sampling clocks
are spaced 43.2, 55.1, 45.9 and 55.7 ps (47.3, 51.9, 48.3 and 52.5 ps at tt), so the I phases
sit late against the Q phases by more than the model's strobe-path table allows.

**Cause.** The model places the decision instants from its own receive-clock block run and its
clock-pad run, and the clock-pad run still uses `tx_slice` as the clock transmitter where the
lane deck has `ck_slice`. At ss these disagree with the lane's own receive path by several
picoseconds at phase 0, so the strobe code the model picks leaves that phase at the edge of its
eye. The receive path's duty-to-quadrature error of design review finding 29 adds to it.

**Fix.** The clock-pad block run must use `ck_slice`, and the model's decision instants must
include the slicer's resolving delay after the clock crossing. The receive path's quadrature
error must come under 1 ps as finding 29 asks. Until then the ss PRBS and height-agreement rows
stay open.

**At ff.** The ff lane decided 2 of 416 bits wrong, both a symbol 0 read as 1 with the pad 2.4
and 4.5 mV below the low threshold. Its cause is another one: the model put the low threshold at
tap 19, while the lane's eye centres are at taps 22, 34 and 47, so the low threshold sits about
17 mV too close to symbol 0 and the slicer's own noise and kickback decide those two. The
lane samples about 8 ps later in the eye than the model assumes at ff (eye centre 16.9 ps after
the symbol start), so the threshold pick must use the same decision instants as the lane.

**Runs.** Schematic (transistor) run of `benches/lane.py` at ss (`signoff sim
signoff/akapam.toml lane --corner ss`), codes DQ 55, 36, 31, 12, clock lane 56, 33, 31, 9, trim 0,
strobe 39, thresholds 20, 34, 48, de-emphasis 2, aggressors 34.3 ps, and at ff with DQ 54, 34,
33, 13, clock lane 53, 34, 32, 14, trim 3, strobe 110, thresholds 19, 33, 47, de-emphasis 2,
aggressors 48.0 ps. The shifts were read from those runs' saved waves.

**After the model's termination change.** The figures above are from `signoff sim` runs made
before the model took its receive termination from the level table. In the CI run of the same
benches afterwards the picks moved (thresholds 19, 33, 47 and neighbours at 28.0 ps at ss; 21,
35, 48 and strobe 112 at ff), and the lane gave 14 of 416 bits wrong at ss with a 24.9 mV eye
(model 36.7 mV, 47.3 % apart), and 0 of 416 at ff with a 29.8 mV eye (model 42.2 mV, 41.8 %
apart). The ff eye is now set by phase 3's middle eye, which the model again places too high
because it samples earlier than the lane does. The fix above stands for both corners.

**Since.** The clock-pad block run is `ck_slice` now, and the model takes its receive timing
from the block runs (`doc/notes/model-receive-timing.md`). On `signoff sim` lanes with those
changes, ff decides every bit with a 37.0 mV eye (agreement 21.2 %), and ss still decides 12 of
416 bits wrong with a 26.2 mV eye (agreement 41.9 %), its sampling clocks spaced 46.0, 55.5,
43.3 and 55.2 ps. The slicer's resolving time is not yet in the model.
