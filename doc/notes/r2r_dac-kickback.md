# R-2R DAC: comparator kickback on the reference

**Cause.** The first DAC was a 10 kohm ladder with nothing on its output but the comparator and
1 fF of wire. At each rising clock edge the StrongARM's 24-fin pair drew about 0.15 fC from both
inputs. The low-pass output carries 100 fF and moved 4 mV, but the reference dipped 58 mV
within 20 ps and took about 300 ps to recover, so the comparator saw its reference low while
it decided. The detector read 62 mV of offset at tt and ss, and because the dip grew with the
reference level, the measured slope was 1.60 mV/ps against the 1.735 mV/ps of the pad levels.
The timing errors stayed small (0.08 ps at tt, 0.21 ps at ss) because the slope came from the
same run, but the codes of a 1110 pattern sat 75 codes above where the pad levels put them.

**Fix.** The ladder went to 2.5 kohm with switches four times wider, so its DNL is unchanged,
and the output got 20 fF of its own. The kick now lands on about 23 fF and the output still
settles in about 60 ps at tt and 80 ps at ss, well inside the 800 ps between a new trial
code and the next compare. The detector offset is now 3.9, 2.3 and 5.6 mV at tt, ss and ff,
and the slope is 1.736 mV/ps at tt against 1.735 mV/ps expected. A smaller input pair was the other choice,
but the slicer keeps its 24 fins for offset, and the detector shares the cell.

**Run.** `detector` testbench at tt and ss, before and after, and a short copy of the converter
deck at tt that saved the low-pass and DAC outputs.
