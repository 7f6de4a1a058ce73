# StrongARM: slicer bench can't start at ss, -10 C, 0.735 V

## Cause
With the clock low the StrongARM's tail device is off, and its tail node and both x nodes are
held only by subthreshold currents through the input pair and the latch devices. At ss and
-10 C these currents are the smallest of any corner, and the conductance on those twelve tail
nodes is so low that the Jacobian is nearly singular. In the `slicer` bench at this crossing
the run at the low threshold completed, but the run at the middle threshold failed its
transient operating point after gmin and source stepping, and ngspice named node `clk0`.
A plain `op` of the same deck, run by hand, converged after gmin stepping had failed and put the
tail nodes at 0.545 V (low threshold), 0.560 V (middle) and 0.650 V (high). Adding `.nodeset`
for the twelve tail nodes at those values let the same transient start.

## Fix
The x-node reset switches of the offset trim (4 fins each to vdd, on while the clock is low)
hold both x nodes at vdd through reset, so the input pair sets the tail a threshold below its
gate and only that one node is left to subthreshold currents. The slicer bench's transient decks
now set nodesets on the latch and x nodes at their reset level (vdd) and none on the tails. At
ss, -10 C, 0.735 V all three transient runs, the aperture sweep and the trim and memory runs
start and finish, with no wrong decision (worst resolve 55.0 ps on the low threshold, apertures
15.0, 9.6 and 7.9 ps at the low, middle and high thresholds).

Run: `signoff sim signoff/akapam.toml slicer --corner ss --at temp=-10 --at vdd=0.735 --out
build/slicer_cold` at commit a84a1e5 and again at commit 12cae48 with the same figures, schematic.
