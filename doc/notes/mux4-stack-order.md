# mux4: slot boundaries unequal with one NAND4 stack

**Cause.** The first mux4 combined the four slot branches in a plain NAND4 with `sel0` at the
bottom of the stack and `sel3` at the top. At each slot boundary exactly one NAND4 input moves,
and the output edge is slower the deeper that input sits, because the stack nodes above it
charge or discharge along with the output. The clock-to-out delay ran from 21.5 to 25.2 ps on
falling edges and from 19.9 to 24.6 ps on rising edges across the four boundaries, and the
rise/fall difference per boundary spread from -3.2 to +3.7 ps.

**Fix.** The pull-down is now two stacks in opposite order, so every branch sees the same mean
position, with the middle devices at 3 fins and the outer ones at 4. The ckb pull-up of each
branch went to 8 fins, where the rise/fall difference moves least between ss and ff, and the
first buffer pull-down went to 6 fins to centre it. The block stays at 40 devices.

**Run.** Development mux4 bench, data 1010 and 0101 into the predriver. The first sizing was
run at tt with inverter-made bench clocks. The final sizing, behind the phase_buffer, gives a
rise/fall difference per boundary of -0.5 to +0.3 ps at tt, -0.4 to +0.8 ps at ss and -0.6 to
+0.1 ps at ff, and a skew residual (a0 - a1 - a2 + a3)/4 under 0.1 ps.
