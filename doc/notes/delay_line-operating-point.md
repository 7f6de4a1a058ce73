# Delay line: operating point fails with floating switch nodes

## Cause
With a code bit off, the node between its switch and its capacitor is held only by the off
switch. With two or more such nodes the operating point of the delay line and phase buffer
failed at tt ("timestep too small", every gmin and source stepping attempt failed), although
a single floating node converged. A global `rshunt` of 1 Gohm cleared it, and 1 Tohm did not.
Nodesets on those nodes do not clear it either, because ngspice lets go of a nodeset before the
last iterations.

## Fix
The first fix gave every switch node its own 1 Gohm bleed to vss, which no silicon has. The
bleeds are gone from the cell. A deck that takes an operating point now gives every switch node
an initial condition (`.ic`) at the level of its loaded node, 0 on `slow_a` and VDD on
`slow_b`, which is where the off switch's leakage takes it. ngspice holds an `.ic` node through
the whole operating point and frees it at the first time step. The decks that start from `uic`
(lane, model, staircase slice) need nothing. The `dcdl` bench gave the same figures with the
bleeds and with the initial conditions, to the hundredth of a picosecond, at tt.

## Run
Plain ngspice sweep of the first delay line draft with the phase buffer at tt, codes 0 to 63;
the `dcdl` bench's ends deck at tt with the bleeds, without them, and with the initial
conditions (schematic).
