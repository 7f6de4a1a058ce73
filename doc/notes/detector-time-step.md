# Detector testbench: time step near the comparator clock

**Cause.** With a maximum step of 4 ps or more, runs with the StrongARM stop on "timestep too
small, trouble with node clk", at tt sometimes within the first 50 ps and otherwise at the
first clock edge. The step is then cut thirteen times to below 1e-23 s and still fails, so it
is a convergence trap rather than a truncation limit. The following were tried on the trip
point deck and did not help: Gear integration, `itl4=500` with tighter `abstol` and `vntol`,
`trtol=1`, KLU, 20 fF on the clock node, a 1 kohm clock source, and removing the StrongARM's
equalising device (that run reached 23 ns with a 5 ps step). A 3 ps step ran through at tt.

**Fix.** Every deck of the testbench that holds a comparator uses a fixed 2 ps step, as the
lane and slicer testbenches do. It costs most of the run time (about 2 ms of CPU a step for
the 70 devices of the converter deck), so the testbench keeps to eight conversions.

**Run.** `detector_trip.sp` cut to 8 and 16 ns at tt with each change above, and the
`detector` testbench at tt and ss with the 2 ps step.
