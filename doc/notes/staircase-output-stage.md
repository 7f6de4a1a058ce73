# Staircase: the RLM deck spent its CPU on the whole transmitter

## Cause
The lane bench reads RLM from a staircase of four static levels at the transmit pad, and that
deck held the whole `tx_slice`: delay lines, phase buffers, divider, serializers, retimers and
muxes, 1,014 BSIM-CMG devices, of which only the 98 of the output stage set the levels. It cost
about 250 CPU s a corner (the CI run of commit b2a3c1b spent 374 s at tt, 332 s of it device
load).

## Fix
`benches/staircase.sp` now holds only the DQ transmitter's output stage: the four predrivers, the
three driver segments, the de-emphasis segment at code 0, the detector switch open and the pad,
then the channel with both neighbours idle high and the receive termination, 101 devices in
all. Each predriver input is driven through 100 ohm and the 1 fF wire between blocks by a B
source with a 12 ps tanh edge, in place of its mux4. Segments 0 to 2 take the thermometer bits
of each level. The de-emphasis input follows the inverted MSB as the retimer makes it, and its
slices stay deselected.

The run starts from the operating point at level 0 instead of from ramped supplies, so level 0
needs no start-up time of its own. Every level is held 32 UI and read as before: the mean of
the last four mid-UI samples, and the run fails if a level still moves by more than 1 mV over
the eight UI before them. The run is 6.5 ns long instead of 9.6 ns. With no delay line in the
deck the staircase takes no trim, so the lane bench no longer passes one.

The whole-slice deck is kept as `benches/staircase_slice.sp` for cross-checks. `make
staircase-decks RUN=<lane run folder>` runs both decks on that folder's header, cells and codes.

## Runs
Schematic (transistor) figures from `benches/staircase_decks.py`, run by hand at each corner on
the header, cells and lane codes of the CI run of commit b2a3c1b (slice trims 2, 0 and 3). The
CPU seconds are those of each ngspice process, with three runs side by side.

| corner | deck | level 0 (mV) | level 1 (mV) | level 2 (mV) | level 3 (mV) | ES1 | ES2 | RLM | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | whole slice | 321.12 | 449.12 | 575.65 | 700.90 | 0.3259 | 0.3404 | 0.978 | 247 |
| tt | output stage | 321.60 | 449.22 | 575.68 | 700.90 | 0.3271 | 0.3397 | 0.981 | 11 |
| ss | whole slice | 309.12 | 428.75 | 547.65 | 665.57 | 0.3288 | 0.3383 | 0.985 | 236 |
| ss | output stage | 309.35 | 428.80 | 547.66 | 665.58 | 0.3294 | 0.3380 | 0.986 | 13 |
| ff | whole slice | 330.51 | 467.77 | 602.84 | 736.29 | 0.3235 | 0.3423 | 0.971 | 264 |
| ff | output stage | 331.16 | 467.90 | 602.87 | 736.29 | 0.3250 | 0.3413 | 0.975 | 12 |

The whole-slice figures repeat those of the CI run (RLM 0.978, 0.985 and 0.970). No level moves
by as much as 1 mV. The largest difference is level 0, which is 0.48, 0.23 and 0.65 mV higher on
the output stage. The whole-slice deck starts from zero and its level 0 is still rising when it
is read (by 0.21, 0.15 and 0.29 mV over the last eight UI), while the output stage starts settled
(under 0.06 mV). Level 0 sets the middle of the eye, so this lifts RLM by 0.001 to 0.004. The
output stage saves about 710 CPU s over the three corners.

Other runs, on one-off copies of the deck with the same inputs:

- One mux4 per segment, all four slots tied to the level and quadrature bench clocks behind
  50 ohm on its clock pins, gave levels within 0.01 mV of the bench sources at tt, ss and ff,
  for 34 CPU s a corner. A static level leaves the mux4 output at a rail, so its load only
  shapes the edges.
- The de-emphasis input held low or high throughout moved the levels by at most 0.06 mV at ss,
  through the leakage of the deselected slices.
- The default solver in place of KLU gave levels within 0.01 mV at tt for 15 CPU s. Under KLU the
  operating point takes gmin stepping, which ngspice completes on its own.
- Holding every level 64 UI lowered levels 1 to 3 by another 0.6 to 0.8 mV at tt and 0.9 to
  1.1 mV at ff, with the drift under 0.11 mV, and gave RLM 0.985 and 0.981 for 20 CPU s. So at 32 UI the channel's slow tail
  still holds the upper levels about 1 mV high and RLM reads about 0.005 low. A 16 UI hold fails
  the settled check at ff (8.9 mV over the last eight UI).
