# Detector bench: SAR register one compare behind

**Cause.** The first detector runs gave the same code, 897, for every pattern and complement
at tt and ss, so every measured offset was zero. Two things in the bench logic combined.
The d_cosim model holds its outputs for 1 ns unless given a delay, so a trial code written on a
falling clock edge reached the DAC 200 ps after the next rising edge, and every compare was
made against the previous trial. Icarus also sees the clock go from X to 0 at time zero as a
falling edge, which shifted the cycle count by one.

**Fix.** The d_cosim model is given `delay=1p`, and the register counts only falling edges that
follow a rising one. A stand-alone deck with the register between two bridges now shows each
code on the bus 7.5 ps after its falling edge.

**Run.** `detector` testbench at tt and ss, and a short copy of it at tt that saved the clock,
decision, low-pass output and DAC output.
