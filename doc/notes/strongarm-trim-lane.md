# StrongARM trim: the lane decides late with the trimmed slicer

**Symptom.** With the 7-bit offset trim and the x-node reset switches in the StrongARM, a whole
CI run decided 89, 125 and 9 of 416 PRBS bits wrong at tt, ss and ff, although the receive pad's
eyes at the sampling clocks' crossings were open by 31 to 54 mV at tt. The same lane with the
untrimmed slicer decided every bit right at tt.

**Cause.** The slicer decides on the pad as it stands some 10 ps after its clock's mid
crossing, later than the untrimmed cell: at ss one phase-0 decision read 496 mV where the pad
was 545 mV at the crossing and 496 mV 10 ps later. The x nodes now start each evaluation from
VDD through their reset switches and carry the trim plates, so the regeneration starts later.
The model places the decision at the clock's crossing, and its picked strobe already puts the
crossing 8 to 9 ps after the eye centre, so the slicers sample near the eye's closing edge.

**Fix.** The model takes each slicer's aperture, the delay from its clock's mid crossing to the
instant whose pad voltage it decides, from its own aperture run at the corner (see the note on
the StrongARM aperture), and that run now holds the trimmed cell at the trim code the
receiver's search finds. The model bench first runs one slicer at each swept tap at trim codes
0, 64 and 127, joins the trip points with straight lines and runs the search of
`akapam_slicer_calibration.sv` on them (`trim_search` in `akapam/plant.py`). Without mismatch it
lands on code 64 at every tap at tt, leaving -0.13 to -0.16 mV. The aperture run and the lane
then take those codes. At tt the trimmed slicers decide 9.2, 7.1 and 5.9 ps after their clocks
at taps 16, 35 and 54 (3.4, 2.4 and 1.2 ps before the x-node reset), at ss 13.1, 10.1 and
8.6 ps and at ff 6.4, 4.9 and 4.0 ps. The lanes decided every one of their 416 bits right at tt,
ss and ff.

| corner | strobe | thresholds | eye height (mV) | eye width (UI) | model height (mV) | agreement (%) |
|---|---|---|---|---|---|---|
| tt | 41 | 20, 34, 48 | 38.5 | 0.379 | 38.4 | 0.15 |
| ss | 14 | 20, 33, 47 | 28.1 | 0.393 | 26.6 | 5.6 |
| ff | 116 | 22, 35, 48 | 34.7 | 0.424 | 44.5 | 28.5 |

At ff the model's height is off for the reason given in the note "Model against the lane: the ff
eye height" (its transmit steps held at their settled levels), with a timing part of 2.1 % and a
waveform part of 30.6 %.

**Runs.** The CI run on a clean clone of commit c60f100 (schematic lanes at tt, ss and ff); the
read-out delay of the lane's decisions was moved from 60 to 180 ps on the ss run's waves with
no change in the errors. The fix: `signoff sim signoff/akapam.toml lane --corner tt --out
build/lane_tt` at commit a84a1e5, the same at ss and ff at commit 1211569, and at tt again at
commit f703d9a with the same rows, schematic.
