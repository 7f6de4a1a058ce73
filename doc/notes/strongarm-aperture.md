# StrongARM aperture: where each slicer decides

The untrimmed StrongARM has no tail reset, so before each evaluation its tail floats to a
voltage set by the input common mode. A slicer on the low threshold starts with a lower tail and
a weaker pair, and it decides on the pad several picoseconds after its clock crosses mid-swing.
A slicer on the high threshold decides about a picosecond after it. Reading the eye at the clock
crossing (or one instant for all three slicers of a phase) puts the decision in the wrong place,
so both the model and the lane now read each eye at its own slicer's decision instant: the
clock's mid-swing crossing plus that slicer's aperture.

## How the aperture is found

The model bench runs a short block run, `benches/model/aperture.sp`, at its corner. The lane
bench runs the same steps. The deck holds one reference ladder, one sampling clock buffer driven
by the four bench clocks (50 ohm, 12 ps edges, loaded with the other pins' slicer clocks as in
`rx_slice`), and twelve slicers with their SR latches. The ladder is set to the three taps
nearest the eye centres of the receive pad's DC levels, de-emphasis off. Each threshold gets its
own pad of 150 fF behind 20 ohm (the line's 40 ohm in parallel with the 40 ohm termination),
which swings 20 mV either side of the tap with 12 ps edges and crosses it once a UI. A copy of
each pad without slicers gives the pad voltage without kickback, as the model has it.

Each crossing is placed 0.5 ps later against its slicer clock than the one before, so the four
slicers of a threshold see 56 crossing offsets between about -10 and +17 ps, rising and falling
in turn. For every decision we measure the offset of the free pad's crossing from the slicer
clock's mid-swing crossing. A slicer whose decision instant falls after the pad crossing decides
the new symbol and one whose instant falls before it decides the old symbol, so the offset at
which the decisions flip is the aperture. A slicer with offset `o` on a pad of slope `S` flips
at `a - o/S` on rising crossings and `a + o/S` on falling ones, so the mean of the two flips is
the aperture `a` and half their difference times `S` is the offset. Each flip is placed where
the regeneration law (resolve time `t0 - tau ln |offset - flip|`) best fits the two decisions
either side of it, which finds it within a few tenths of a picosecond although the sweep steps 1
ps per direction. The resolution is the largest pad overdrive at the decision instant that the
sweep does not show resolved within 80 ps. Every decision resolved, so it is bounded by half the
step times the pad slope (about 1.5 mV). The run takes about 40 CPU seconds at ss.

The model interpolates aperture and offset linearly between the three swept taps at the
thresholds it picks. Its picks, its PRBS eye and its 1e-12 eye all use the decision instants,
and a tap is chosen that far below the eye centre as the slicer's nominal offset. The run holds
each slicer at the trim code the receiver's search finds (see the last section), so the offset
is what the trim leaves on the nominal cell. The random part of the offset is left to the trim
and is not in the model. The table gives the untrimmed cell's figures, from before the trim.

| corner | tap (mV) | aperture (ps) | offset (mV) | resolution (mV) | slowest decision (ps) |
|---|---|---|---|---|---|
| tt | 16 (438) | 3.40 | +0.33 | under 1.5 | 25.7 |
| tt | 35 (541) | 2.37 | +0.36 | under 1.5 | 26.3 |
| tt | 54 (645) | 1.22 | +0.28 | under 1.5 | 33.5 |
| ss | 15 (410) | 4.60 | +0.32 | under 1.5 | 39.6 |
| ss | 35 (514) | 3.19 | +0.29 | under 1.5 | 36.9 |
| ss | 54 (613) | 1.41 | +0.12 | under 1.5 | 40.0 |
| ff | 17 (465) | 2.55 | +0.41 | under 1.5 | 19.1 |
| ff | 36 (574) | 1.71 | +0.45 | under 1.5 | 20.5 |
| ff | 55 (683) | 0.99 | +0.37 | under 1.5 | 25.4 |

At ss the low and high slicers of one phase decide 2.3 ps apart at the picked taps (3.2 ps
across the swept ones), so no strobe code puts all three at their eye centres. With the
apertures in, the model's 1e-12 eye is 2.3, -3.5 and 4.7 mV at tt, ss and ff (the last CI run,
without them, gave 2.8, -1.8 and 4.7 mV), and at ss the model picks strobe 82 and thresholds 19,
33 and 47.

## The lanes at ss and ff

With every eye read at its decision instant, the ss lane decided 1 of 416 bits wrong, where the
earlier ss lanes, whose model put the decisions at the clock crossings, gave 11 to 14. Its rows
were an eye height of 23.0 mV (phase 2, low eye) and a width of 0.335 UI about the taps in use
(19, 33 and 47, which the ladder gave as 431.2, 504.0 and 576.7 mV). The apertures at those taps
were 4.32, 3.33 and 2.06 ps.

| phase | heights, low/mid/high eye (mV) | margins about the thresholds (mV) |
|---|---|---|
| 0 | 37.0, 44.2, 46.9 | 9.0, 19.1, 22.8 |
| 1 | 36.2, 42.9, 41.4 | 12.3, 19.3, 14.7 |
| 2 | 23.0, 31.2, 34.9 | 1.0, 14.0, 9.9 |
| 3 | 39.9, 37.4, 44.7 | 12.2, 17.8, 20.0 |

The wrong bit is a symbol 0 in the sequence 3 1 3 0 3, read as 1 by the low slicer of phase 2.
At that slicer's decision instant the pad was 1.0 mV under its threshold and rising at 3.4 mV/ps
into the next symbol. This is the lane's smallest margin, and it is under the slicer's
resolution bound of 1.5 mV and inside the aperture's few tenths of a picosecond, so no eye open
by more than the resolution was decided wrong. Three things leave that margin so small:

- Phase 2 decides late. The sampling clocks were 49.0, 53.0, 46.2 and 51.8 ps apart, so phase 2
  sits 3 ps late (the receive clock's quadrature error of design review finding 37), and its
  low slicer decides 6 ps after the lane's eye centre.
- The low threshold sits two taps under the lane's low eye centre (the lane's centres are taps
  21, 33 and 46), since the model placed that eye lower.
- The model's single-UI symbol 0 in that sequence falls 33 mV under the threshold, where the
  lane's falls only 14 mV. Aligned on their transmit pads, the two receive pads cross mid-level
  within 0.4 to 1.2 ps of each other and differ by 4.7 mV rms over the PRBS, so the model's
  eye error is in its single-UI pulses at ss, not in its timing (design review finding 35).

The lane bench also reads the model's eye at the lane's own sampling instants, moved into the
model's frame by the model's mean transmit crossing. At ss the model's eye on the lane's symbols
is 41.1 mV and 0.419 UI at its own instants and 42.2 mV and 0.419 UI at the lane's, whose clocks
fall 1.0 to 2.3 ps later. Against the lane's 23.0 mV, the timing part of the height agreement is
4.5 % and the waveform part 83.0 %, so the agreement rows are set by the model's waveform.

The tt and ff lanes decided every bit right. At tt the eye was 40.4 mV and 0.363 UI, and the
timing and waveform parts of the height agreement were 1.0 and 9.2 %. At ff the eye was 36.2 mV
and 0.424 UI, with parts of 1.3 and 24.2 %.

These lanes ran before the model took the Thevenin transmit source, the tail summed by symbol
and the receive clock window from the clock lane's pad. With all of them, in the CI run of
commit 36d64dc, the ss lane decided every bit right with a 28.5 mV, 0.34 UI eye, its smallest
margin about a threshold 11.8 mV, and the model agreed on height within 2.6 % (timing part
11.4 %, waveform part 8.7 %).

## Comparator

The detector's comparator figures in the plant file come from the detector bench's trip deck
(`benches/detector_trip.sp`), run by the model bench at its corner. The deck ramps the reference
0.1 mV a decision past inputs of 0.38 and 0.62 V. At tt, ss and ff both comparators flip exactly
halfway through the ramp (offset 0.000 mV), and the plant takes the mean of the two trip points
as the comparator's offset. A deterministic transient shows no noise, so the plant's noise
figure is the resolution the deck shows, the 0.1 mV ramp step across which each comparator flips
cleanly.

## The trimmed cell

The x-node reset switches start every evaluation from vdd rather than a threshold below it, and
the trim plates load the x nodes, so the trimmed cell decides several picoseconds later than the
untrimmed one, later still on the low threshold. The model bench runs the search of the
receiver's calibration on a short trim run at each swept tap and then the aperture run at the
codes found (code 64 at every tap and corner run so far, since the lane has no mismatch).

| corner | tap (mV) | trim code | aperture (ps) | offset left (mV) | resolution (mV) | slowest decision (ps) |
|---|---|---|---|---|---|---|
| tt | 16 (438) | 64 | 9.23 | -0.62 | under 1.50 | 46.2 |
| tt | 35 (541) | 64 | 7.07 | -0.66 | under 1.50 | 35.8 |
| tt | 54 (645) | 64 | 5.93 | -0.66 | under 1.53 | 34.8 |
| ss | 15 (410) | 64 | 13.06 | -0.65 | under 1.53 | 56.8 |
| ss | 35 (514) | 64 | 10.12 | -0.49 | under 1.50 | 50.3 |
| ss | 54 (613) | 64 | 8.62 | -0.50 | under 1.50 | 55.2 |
| ff | 17 (465) | 64 | 6.40 | -0.73 | under 1.53 | 32.1 |
| ff | 36 (574) | 64 | 4.85 | -0.84 | under 1.50 | 25.1 |
| ff | 55 (683) | 64 | 4.00 | -0.75 | under 1.53 | 26.3 |

The low and high slicers of one phase now decide 3.3, 4.4 and 2.4 ps apart at the swept taps at
tt, ss and ff, against 2.2, 3.2 and 1.6 ps untrimmed. The model's 1e-12 eye is -0.5, -9.0 and
4.4 mV at tt, ss and ff, and at ss it picks strobe 14 where it picked 82 before, since every
decision comes later. The lanes decided every bit right at all three corners with eyes of 38.5,
28.1 and 34.7 mV read at these apertures.

## Limits of the run

Each pad carries four slicers where the receive pad carries twelve, so the kickback in the run
is a third of the lane's. The aperture is read against the free pad, so kickback enters it only
through the slicer's own input, but the lane's pad carries the kickback of all twelve. The deck
integrates with the lane deck's 2 ps maximum step. The figures are schematic, with no mismatch
and no noise.

## Runs

The aperture figures are from the model bench, `signoff sim signoff/akapam.toml model` at ss
(commit 65cc373) and tt (commit 1b0f550), and from the ff lane bench's own block run (`signoff
sim signoff/akapam.toml lane --corner ff`, commit 9c2d26b), all schematic and all with the same
block runs and model code. The ss lane figures are from `signoff sim signoff/akapam.toml lane
--corner ss` on commits 65cc373 and 6261517 (the same rows from both), the ff lane figures from
the ff run above, and the comparison of the two receive pads and the wrong bit's waveform were
read from the first run's saved waves.

The trimmed cell's figures are from the lane bench's own block runs, `signoff sim
signoff/akapam.toml lane --corner tt --out build/lane_tt` at commit a84a1e5 (and again at commit
f703d9a, with the same figures) and the same at ss and ff at commit 1211569, schematic.
