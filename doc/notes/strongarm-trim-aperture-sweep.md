# StrongARM trim: the aperture sweep missed the trimmed slicer at ss

**Symptom.** The first ss lane with the trimmed slicer stopped in its model steps: "the sweep does
not bracket the decision instant: it needs two decisions of the new symbol before the flip and two
of the old one after it".

**Cause.** The aperture sweep moved each pad crossing from 10 ps before to 17.5 ps after the
slicer clock's crossing, placed against an estimate of the sampling clock buffer's delay (24 ps,
about 29 ps at ss). At ss the sweep therefore reached only about 12.5 ps past the clock, which
covered the untrimmed cell (4.6 ps on the low tap) but not the trimmed one, which decides 9.2 ps
after its clock at tt and 15.0 ps at ss, -10 C, 0.735 V on the low tap in the slicer bench.

**Fix.** Both sweeps, the model bench's aperture run and the slicer bench's own, now start 6 ps
before the clock and take 72 decisions, so they reach 29.5 ps past it (24.5 ps at ss in the
model's run), and the aperture deck runs to 4.25 ns. A crossing more than half a UI after its
clock pairs with the clock that follows, whose decision it precedes, so the longer sweep adds no
wrong pairings.

**Runs.** `signoff sim signoff/akapam.toml lane --corner ss --out build/lane_ss` at commit
1431fac (failed as above) and again at commit 1211569, schematic.
