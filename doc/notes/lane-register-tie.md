# Lane deck: stiff register tie stopped the ff run

The first ff calibration run stopped at 3.0 ns with "Timestep too small; trouble with node hi".
Every static register bit of the deck (delay, trim, strobe and threshold codes) was tied to a
net `hi` fed from the bench supply through 1 ohm. That node carried only gate charge and the
strobe filters, and at ff its time constant fell far below the time step.

Fix: `hi` is now driven by its own ramped source, like the other supplies, and the table deck
does the same. The tt run had passed with the old tie.
