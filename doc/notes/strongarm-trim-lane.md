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

**Fix.** Not made. The model must take the slicer's aperture, the delay from the clock's
crossing to the instant whose pad voltage the slicer decides, from a short slicer block run at
each corner, and add it to the decision instants before it picks the strobe. Until then the
trim stays on its own branch and is not part of the lane.

**Runs.** The CI run on a clean clone of commit c60f100 (schematic lanes at tt, ss and ff); the
read-out delay of the lane's decisions was moved from 60 to 180 ps on the ss run's waves with
no change in the errors.
