# StrongARM: kickback on the pad when every slicer fires at once

**Cause.** When the clock rises, the tail and x nodes of each slicer fall and the input pair
draws its gate charge from the pad. The pad is 150 fF behind 40 ohm and carries twelve
slicers of 24 input fins, while the threshold sits on a 4 pF decoupling capacitor, so the pad
dips and the threshold does not. With all twelve slicers on one clock the dip reached 8 to
14 mV in the first 15 ps of evaluation at ss, and three of the nine 3 mV and 8 mV decisions
at 0.39 V and 0.52 V came out wrong.

**Fix.** None in the slicer. In the receiver only the three slicers of one phase fire
together, and the phases are 50 ps apart. With four phase clocks the dip is 2 to 5.5 mV,
recovers in about 20 ps, and every 3 mV decision is right at tt, ss and ff. A smaller input
pair would cut the dip in proportion to its fins but raise the offset, so we kept 24 fins.
The sampling clocks must never be merged onto fewer phases.

**Run.** Slicer testbench at ss with all twelve slicers on one clock (`kick_pad_mv` 8.3 /
11.4 / 14.1 mV at 0.39 / 0.52 / 0.64 V), against the same testbench with four phase clocks
(2.1 / 2.9 / 3.6 mV).
