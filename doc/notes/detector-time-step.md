# Detector testbench: time step near the comparator clock

**Cause.** With a maximum step of 4 ps or more, runs with the StrongARM stop on "timestep too
small, trouble with node clk", at tt sometimes within the first 50 ps and otherwise at the
first clock edge. The step is then cut thirteen times to below 1e-23 s and still fails, so it
is a convergence trap rather than a truncation limit. The following were tried on the trip
point deck and did not help: Gear integration, `itl4=500` with tighter `abstol` and `vntol`,
`trtol=1`, KLU, 20 fF on the clock node, a 1 kohm clock source, and removing the StrongARM's
equalising device (that run reached 23 ns with a 5 ps step). A 3 ps step ran through at tt.

The trap follows the kit's gate tunnelling model. On a deck of the StrongARM alone (inputs
0.38 and 0.381 V, 625 MHz clock behind 100 ohm, 10 ps maximum step) the run stops at the first
clock edge. It runs through with `igcmod = 0` in a copy of the tt model card, and does not with
`gidlmod = 0` or `bulkmod = 0`. Removing any one device of the comparator other than the tail
or one latch NMOS leaves the trap in place, and so do x-node reset switches, a clock low level
of plus or minus 1 mV or 10 mV, and 1 Gohm from any internal node to ground. An inverter on
the same clock runs through at 10 ps. The kit's model card is not ours to change, so the
comparator decks keep the short step.

**Fix.** Every deck of the testbench that holds a comparator uses a fixed 2 ps step, as the
lane and slicer testbenches do. It costs most of the run time (about 2 ms of CPU a step for
the 70 devices of the converter deck), so the testbench keeps to eight conversions.

**Run.** `detector_trip.sp` cut to 8 and 16 ns at tt with each change above, and the
`detector` testbench at tt and ss with the 2 ps step. The model-card and device trials ran on
`detector_trip.sp` and a StrongARM-only deck at tt, 10 ps step, from the tt run folder of the
CI run of commit b2a3c1b.

**Cost.** The converter deck at 2 ps was most of the testbench's CPU (about 650 s of 816 at tt).
It now steps at up to 3 ps, which ran through at tt, ss and ff with the same codes at tt and ss
and one code apart on six conversions at ff, in 410 s rather than about 650. The trip-point deck
at 3 ps traps at ff, so it keeps 2 ps, and the bench reruns the converter deck at 2 ps if it ever
stops on a time step too small. The DAC deck holds no comparator and steps at up to 25 ps,
every level within 2 uV of a 10 ps step at tt, ss and ff. These runs used the decks and inputs
of the CI run of commit b2a3c1b.

Fewer settling cycles in the testbench than the logic's 32 were considered and dropped. The
two equal RC sections have a slow pole at 2.6 RC (7.5 ns at ss), so 20 cycles would leave about
1.7 % of a pattern change, several LSB after the 0001-to-1100 step.
