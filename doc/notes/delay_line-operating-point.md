# Delay line: operating point fails with floating switch nodes

## Cause
With a code bit off, the node between its switch and its capacitor is held only by the off
switch. With two or more such nodes the operating point of the delay line and phase buffer
failed at tt ("timestep too small", every gmin and source stepping attempt failed), although
a single floating node converged. A global `rshunt` of 1 Gohm cleared it, and 1 Tohm did not.

## Fix
Every switch node has its own 1 Gohm bleed to vss (times `rscale`). The bleed time constant
with the largest capacitor is several microseconds, so it does not touch the 200 ps cycle.

## Run
Plain ngspice sweep of the first delay line draft with the phase buffer at tt, codes 0 to 63.
