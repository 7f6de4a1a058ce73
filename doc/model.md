# Model

The model stands for the analog side of one corner. It takes its numbers from short transistor
runs of the blocks at that corner, and from them it builds the statistical PAM-4 eye at the
receive pad, picks the de-emphasis, strobe and threshold codes, and writes the plant file that
the logic's bench closes its loops around. Everything is in `akapam/model.py` (plant equations,
pin responses, statistical and lane eyes), `akapam/eye.py` (channel transfers and voltage
distributions) and `akapam/blocks.py` (reading the block runs). The bench is `benches/model.py`,
with its decks in `benches/model/`.

## Block runs

Each run is a plain deck that includes the corner's header and netlist (`blocks.inc`) and a small
stimulus file that the script writes (`stimulus.inc`). Two run at once.

| run | deck | what it gives the model |
|---|---|---|
| delay lines | `delay.sp` | delay of a line and its phase buffer at codes 0, 21, 42 and 63 of every trim, interpolated to 64 codes; the trim that the range rule of `akapam/dcdl.py` picks |
| levels | `levels.sp` | DC transmit and receive levels for every de-emphasis code, segments pulled up and de-emphasis segment state, predrivers to termination |
| DQ pad | `dq_pad.sp` | `tx_slice` into the coupled channel and termination: a rise and a fall at each of the four boundaries with de-emphasis off, then the same stream at code 7 |
| clock pad | `ck_pad.sp` | `ck_slice` into the clock line and termination, its pattern register written from 1010 to 0101 halfway |
| clock pad at the logic's codes | `ck_pad.sp` (folder `ck_pad_logic`) | after the first logic run, `ck_slice` at the clock lane's codes the logic found; the clock lane's plant entry is rebuilt from it and the logic closed again |
| receive clock | `strobe.sp` | CK pad to each slicer clock at strobe codes 0, 32, 64, 96 and 127 (receiver, strobe retiming flops, strobe line, phase buffer, divider, sampling clock buffer and slicer loads); gives the first strobe pick only |
| DQ PRBS | `dq_prbs.sp` | `tx_slice` at the run codes sending the lane's first 48 PRBS-7 symbols at de-emphasis 2 into the coupled channel, the termination and the receiver's twelve slicers with their ladder and four clocks; checks the model's transmit and receive pads at mid-symbol by transition type |
| slicer aperture | `aperture.sp` | the delay from each slicer clock's mid-swing crossing to the instant whose pad voltage the slicer decides, its offset and resolution, at the three taps nearest the receive eye centres (`doc/notes/strongarm-aperture.md`) |
| comparator | `benches/detector_trip.sp` | the detector comparator's trip point at 0.38 and 0.62 V, which gives the plant file's comparator offset and noise |
| receive clock window | `rx_clock.sp` | after the logic, `ck_slice` at the logic's codes sending 1010 into the clock line, the termination and seven receive clock paths (receiver against the ladder's middle tap) at strobe codes about 2 ps apart around the first pick; gives the clock lane's receive edges and the path delays that the final pick uses |

The clock pad run is the lane's own clock transmitter, `spice/ck_slice.sp`, whose ck1 and ck3
carry no serializer load. Its edges are read on either side of the pattern write, and each half
must rise and fall exactly where its pattern puts the edges, else the bench stops.

Both transmitter runs sit at the trim the range rule picks, with codes that already remove the
bench clocks' nominal errors. The plant's clock errors are the measured edges less the delay
table's differences, which puts them at code 0 as the plant file defines them. We run near the
corrected state because the transmitter's own settling depends on the pulse widths
(`doc/notes/model-clock-lane-codes.md`).

From the DQ run we take the source behind the transmit pad, and every transmit step is read from it
(see Pin responses; `doc/notes/model-transmit-steps.md`).
The de-emphasis segment's step comes from the difference of the two halves of the stream, after
the data step of the level change is taken off with the data shape.

## Pin responses

A pin is a set of receive-pad step responses, one per boundary and direction, for the data
segments and for the de-emphasis segment, plus the DC level table. The channel comes from
scikit-rf (`akapam/channel.py`), and the transmitter enters it as a Thevenin source: an
open-circuit voltage behind the driver's resistance R_s, with the 150 fF pad on the pad node. We
take R_s and the receive termination R_t from the level table at de-emphasis off. The receive
over transmit swing gives R_t against the trace's 7.5 ohm of DC resistance (the termination is a
resistor and a switch that move with the corner). With s of the three segments up, the
open-circuit level is VDD s/3, so VDD - tx(s) = VDD (1 - s/3) (7.5 + R_t) / (R_s + 7.5 + R_t),
and the mean over s = 0, 1 and 2 gives R_s. That is 30.6, 38.3 and 46.7 ohm at ff, tt and ss.

The DQ block run's transmit pad holds the line's slow creep and the far end's echoes as well as
the driver's own waveform. We divide the whole pad record by the pad's own transfer (the
open-circuit voltage behind R_s into the 150 fF pad and the coupled network, per volt of settled
pad step), which leaves the source. Each data and de-emphasis step of the source is read to
100 ps past its mid-level crossing, its level taken over the last quarter of that window, and held
there. At ff, tt and ss it is then within 0.86, 1.17 and 1.30 % of its step over its last UI,
overshoot and ring-back included (model bench at commit ce09a04, schematic block runs). The
source steps go through the whole coupled network: the driver behind R_s and the pad at the near
end, R_t and 150 fF at the receive pad, and 40 ohm and 150 fF at the neighbours' ends. The
transfer is scaled to the receive pad per volt of settled transmit-pad step, because the level
table gives the steps.
The neighbours are 40 ohm sources with 12 ps edges and levels of VDD s/3 (s = 0..3), as in the
lane deck, and they see the victim's driver as R_s.

The level of slot j at the transmit pad is `level[code][s_j][e_j]`, where `e_j` is 1 when the MSB
of the symbol before was 0. A change at a boundary splits into a data step (the new symbol at the
old segment state) and a de-emphasis step (the new state), each with its own shape. For example,
a 0 to 3 transition at code 2 moves the three segments at boundary j and the de-emphasis segment
one UI later, when the MSB of the 3 turns it down.

The clock lane uses the DQ shapes moved to its own edge times and passes the uncoupled line.

No timing shift is applied to the model. As a check, the log gives how far the DQ block run's
receive-pad crossings follow the model's: -0.48, -0.72 and -0.78 ps at ff, tt and ss. With a
40 ohm source behind the already-filtered pad edge these were +2.6 to +3.0 ps, and the whole
receive grid was moved to match (`doc/notes/model-transmit-source.md`). The clock lane's
receive-pad edges come from the receive clock window run at the logic's codes.

## Statistical eye

For a cursor at boundary k and a time tau after its nominal transmit boundary, the model
enumerates every pattern of the seven symbols around the cursor (two boundaries before it to
two after, with the one before those for the de-emphasis state), using the direction of each
edge. Older slots take a pulse response from the average of the rising and falling steps. Their
symbols are independent, but their levels are not, because each slot's de-emphasis state follows
the MSB of the symbol before (a 0 followed by a 3 always sends the 3 with the de-emphasis segment
up). We therefore sum the far tail from the oldest slot forward as two distributions, one for
each MSB of the last symbol added, and each near pattern joins the half that matches its oldest
symbol (`doc/notes/model-tail-states.md`). The neighbours' symbols are independent too, at a phase swept in eight steps
across the UI. Terms under 0.05 mV are lumped into a Gaussian.

The eye height of each of the three eyes is the lower tail of the upper symbol less the upper
tail of the lower one, each at the probability below. The noise and jitter are named in the bench
and printed with every run.

| assumption | value |
|---|---|
| probability per tail | 1e-12 |
| voltage noise at the slicer (thermal, kickback, trimmed offset) | 0.5 mV rms, assumed |
| random jitter of the decision instant | 0.4 ps rms through the eye's slope, assumed |
| slicer aperture and nominal offset | per threshold, from the aperture run at the corner |
| slicer resolution | under 1.5 mV in the aperture run, not taken off the heights |
| detector comparator offset and noise in the plant file | from the comparator trip deck at the corner (0.000 mV and the 0.1 mV ramp step) |

## Decision instants and picks

Slicer phase p follows the clock lane's receive-pad edge at boundary p (the divider takes I and IB
from rising edges and Q and QB from falling ones), delayed by the receive clock path at the
strobe code, and each of its three slicers decides its aperture later. The bench picks first on
the five-code table, runs the receive clock window around that strobe code, and picks again
among the codes the window covered (logged, and `strobe_codes_covered` in `model.json`). For every de-emphasis code the bench takes the strobe code whose worst eye over the
four phases and the aggressor phases is largest, and then the de-emphasis code whose worst eye is
largest. The thresholds are the ladder taps nearest the eye centres, averaged over the four
phases. The log gives each eye's height for every de-emphasis code at its worst aggressor phase.

## The logic on the plant

Once the plant file is written, the bench runs the nominal correction of the RTL on it in Icarus
(`correct()` of the logic bench, in `logic/` of the run folder), and the eye and the picks take
the codes and the trim that the logic found. A logic run that does not build or finish stops the
bench with a non-zero exit. The exact nulls of dq0 are logged beside the logic's codes, so a
common offset of a code or two can be told from a real miss. The figures come from the logic's
own readback and the plant's residuals at its codes:

| figure | meaning |
|---|---|
| `correction_us` | CYCLES at 625 MHz |
| `skew_ps` | worst residual quadrature skew of the eight DQ pins |
| `duty_error_pct` | worst residual duty error of the nine pins, the clock lane's as its worst 10 GHz half period |
| `status_errors` | pins with a range, detector or time-out bit in PIN_ERRORS |

The bench checks the pin against its own DQ block run: the model's receive pad for the step
stream is logged against the run's saved receive pad, at every point and at mid-symbol, and on
the PRBS run the model's transmit and receive pads at mid-symbol, rms and worst by the step into
each symbol and the worst symbol pair (`doc/notes/model-prbs-check.md`). The PRBS check's
transmit pad is the model's source steps through the pad's own transfer.

## Lane comparison

The lane bench (`benches/lane.py`) runs every step of this bench in its own run folder and then
writes `lane_codes.json` from the result. The DQ codes are dq0's and
the clock lane's are pin 8's, both with the logic's trim, and the strobe, thresholds, de-emphasis
and worst aggressor phase are the model's picks. It then runs the staircase deck at that trim
for RLM and the whole transistor lane on those codes.

For the comparison, `akapam/closing.py` evaluates the model's deterministic eye on the lane's own
PRBS section, with the lane's neighbour streams renumbered to the model's frame and the same
phase, strobe and thresholds, and measures height and width as the lane measures them. The
agreement figures are `100 |model - transistor| / transistor` for both. The lane bench also
reads the model's eye at the lane's own decision instants, moved into the model's frame by the
model's mean transmit crossing, so each agreement splits into a timing part (the model's eye at
its own instants against its eye at the lane's) and a waveform part (its eye at the lane's
instants against the lane's eye). In `model.json` the
neighbour phase is given both against the victim's boundaries (`aggressor_phase_ps`) and as the
lane deck's offset from the first word launch (`aggressor_offset_ps`).

## Outputs

The bench writes `plant.json` (every DQ pin from the one DQ run, the clock lane from its own run)
and `model.json` with the picks into the run folder, with `bathtub.png` (worst eye height at
1e-12 across the UI, by cursor boundary) and `model_eye.png` (the PRBS-7 eye at the picks).
`python3 benches/model.py model` runs only the model step on the block runs already in the run
folder, which is how the model can be tried without new simulations. The bench clocks' duty and
quadrature error come from `AKAPAM_CLOCK_DUTY` and `AKAPAM_CLOCK_SKEW_PS` (0.54 and 8 unless
set); values outside 0.4 to 0.6 and -20 to 20 ps stop the bench.

## Results

Figures are from the model (not transistors), built on schematic block runs. Each corner ran
`signoff sim signoff/akapam.toml model --corner C` with the logic closed around the plant; the
eye figures below come from the bench's model step run again on those same block runs
(`python3 benches/model.py model`, which runs the logic again) after the receive termination was
taken from the level table. The logic's figures are the same in both. The bench clocks had 54 %
duty and Q 8 ps late. The last whole CI run on a clean clone gave the same correction, skew, duty,
picks and eye figures; the plots below are from that run.

The CI run of commit 36d64dc (with the Thevenin source, the tail summed by symbol, the slicer
apertures and the receive clock window) gave a correction time of 111.0, 111.6 and 111.0 us, a worst residual skew of 0.01, 0.51 and
0.08 ps and duty error of 0.68, 1.07 and 0.43 % at tt, ss and ff, no pin in error, de-emphasis 2
with strobe 118, 23 and 121 and thresholds (20, 34, 47), (19, 33, 47) and (21, 35, 48), and a
1e-12 eye of 2.6, -8.5 and 4.4 mV (noise and jitter assumed as above). On the lane's own PRBS and
neighbours the model's eye was 40.3, 27.7 and 44.1 mV against the lane's 39.9, 28.5 and 35.8 mV.
The table below is older, from the CI run of commit bf175f0, before the clock-lane run moved to
`ck_slice`, the strobe line was redesigned and the changes above.

| figure | tt | ss | ff |
|---|---|---|---|
| trim picked, delay-line full scale (ps) | 2, 25.50 | 0, 26.79 | 3, 25.91 |
| DQ clock error at code 0 (ps) | 0, 8.59, 8.67, 17.12 | 0, 8.11, 9.35, 17.93 | 0, 8.72, 8.68, 17.32 |
| DQ asymmetry (ps) | 0.16, -0.31, 1.04, 0.11 | 0.76, 0.75, 2.76, 1.74 | 0.05, -0.64, 0.17, -0.56 |
| clock-lane clock error (ps) | 0, 8.12, 8.30, 16.61 | 0, 8.74, 10.08, 18.28 | 0, 7.83, 8.00, 16.18 |
| clock-lane asymmetry (ps) | -0.45, -0.51, 0.71, 0.07 | 0.84, 0.43, 2.45, 1.87 | -1.21, -0.87, -0.26, -0.81 |
| transmit levels (V) | 0.321, 0.448, 0.575, 0.700 | 0.309, 0.428, 0.547, 0.665 | 0.331, 0.467, 0.601, 0.735 |
| receive termination from the levels (ohm) | 37.3 | 46.0 | 29.6 |
| strobe codes that pass 10 GHz | 0 to 127 | 0 to 96 (127 fails) | 0 to 127 |
| pad to slicer clock, rising and falling, strobe 0 (ps) | 183.4, 181.1 | 247.7, 242.9 | 141.8, 141.9 |
| exact-null DQ codes | 52, 32, 30, 10 | 53, 34, 29, 10 | 52, 32, 31, 11 |
| logic's trim, dq0 codes | 2, (54, 34, 32, 12) | 0, (55, 36, 31, 12) | 3, (54, 34, 33, 13) |
| logic's clock-lane codes | 53, 33, 31, 11 | 56, 33, 31, 9 | 53, 34, 32, 14 |
| correction time, CYCLES at 625 MHz (us) | 111.03 | 113.24 | 111.58 |
| worst residual DQ skew (ps) | 0.258 | 0.254 | 0.077 |
| worst residual duty error, clock lane included (%) | 0.515 | 0.943 | 0.837 |
| pins with an error in PIN_ERRORS | 0 | 0 | 0 |
| de-emphasis, strobe, thresholds | 2, 5, (20, 34, 48) | 2, 39, (19, 33, 47) | 2, 112, (21, 35, 48) |
| worst aggressor phase after the victim's boundaries (ps) | 37.5 | 31.25 | 37.5 |
| eye height at 1e-12 with noise and jitter (mV) | 1.2 | -5.0 | 4.7 |
| eye height at 1e-12, ISI and crosstalk only (mV) | 2.6 | -3.4 | 6.1 |
| eye width at 1e-12 (UI) | 0.16 | 0.16 | 0.32 |
| PRBS-7 eye at the picks, lane definitions (mV, UI) | 39.0, 0.552 | 37.6, 0.545 | 37.8, 0.566 |
| model against the block run's receive pad, mid-symbol, code 0 and 7 (mV rms) | 3.1, 3.6 | 3.9, 4.6 | 5.3, 5.1 |
| bench CPU seconds: block runs, logic, model step | 492, 47, 87 | 453, 47, 86 | 513, 45, 83 |
| model step again with the level-table termination, CPU seconds | 99 | 98 | 107 |

The stretch row of the specification (10 mV at 1e-12) is not met at any corner. At 1e-12 the
long tail of the channel and the two neighbours at their worst phase nearly close the eye even
at the best de-emphasis code, and the ss eye is the worst of the three. De-emphasis 2
is best at every corner, and codes above 3 lose height quickly, because the de-emphasis segment
takes its data from the previous symbol's MSB only.

At ss the four decision instants are spread by about 6 ps, because the receive clock path is
5 to 10 ps faster for the Q phases (falling pad edges) than for the I phases across the strobe
range (2 to 4 ps at tt, none at ff). The picked strobe code then puts two phases 6 ps before the
eye's peak, and the worst eye at 1e-12 falls from about +9 mV at the peak to -5.0 mV.

![ss bathtub](plots/model_bathtub_ss.png)

![ss PRBS-7 eye](plots/model_eye_ss.png)
