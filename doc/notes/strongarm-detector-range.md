# StrongARM as the detector comparator: input range at ss

The detector uses the slicer's StrongARM as it is. Its NMOS pair is the weak point at the low
end, because the 0001 pattern averages 0.417 V at ss and the plan asks for 0.38 V.

At ss (0.665 V, 105 C) the trip-point deck holds one input at 0.38 V and ramps the other by
0.1 mV a cycle at 625 MHz. The decisions flip between the cycles 0.05 mV below and 0.05 mV
above the input, so the comparator's own offset with ideal sources is under 0.05 mV there and
at 0.62 V alike. At 0.05 mV of overdrive the latch output changes 53 ps after the clock edge
at 0.38 V and 55 ps at 0.62 V, against 800 ps of evaluation. A comparator of its own, such as
a PMOS-input or complementary StrongARM, is not needed for range.

The pair does matter for kickback. Its 24 fins put about 0.15 fC on each input at every
compare. The low-pass output absorbs it on its 100 fF, and the DAC output needs a capacitor
of its own (see the note on the R-2R DAC and kickback).

**Run.** `detector_trip.sp` of the `detector` testbench at ss, and the `detector` converter deck
at ss with the 0001 and 1110 patterns (0.417 and 0.582 V).
