# Lane deck: ff run stopped on the bench clock node

At ff (0.735 V, -10 C) the calibration run stopped at 1.7 ns with "Timestep too small;
trouble with node clk_i", first with the bench clock fed through 50 ohm straight into the two
slices' delay-line inputs, then again with 2 fF of wire on that net. tt and ss ran through.
The same deck cut at 2.2 ns was run four ways: Gear integration stopped sooner (0.49 ns),
`itl4=50` and looser tolerances stopped at the same 1.7 ns, while `rshunt=1e9` and 10 fF of
wire on each bench clock net both ran through.

Fix: each bench clock net carries 10 fF, a short clock route to the nine pins, which moves the
edge at the delay-line input by about 0.5 ps (50 ohm times 10 fF). No tolerance was loosened.
