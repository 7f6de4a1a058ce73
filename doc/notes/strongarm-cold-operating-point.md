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
Not fixed in the bench or the block. A `.nodeset` on the tail nodes in the slicer bench's
transient decks would let it run here. A device that holds the tail node during reset would also
remove the near-singular node, and it could come with the x-node reset of design review finding 23.
