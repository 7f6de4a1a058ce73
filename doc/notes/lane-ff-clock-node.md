# Lane deck: ff run stops on the bench clock node

At ff (0.735 V, -10 C) the calibration run stops with "Timestep too small; trouble with node
clk_i". tt and ss run through. The same deck, cut short, was run several ways:

| change | result |
|---|---|
| none (50 ohm straight into the two delay-line inputs) | stops at 1.70 ns |
| 2 fF of wire on each bench clock net | stops at 1.70 ns |
| Gear integration | stops at 0.49 ns |
| `itl4=50`, or looser `abstol`, `vntol` and `chgtol` | stops at 1.70 ns |
| 10 fF of wire on each bench clock net | passes 2.2 ns, stops at 3.0 ns |
| `rshunt=1e9`, 2 ps maximum step | stops at 3.0 ns |
| `rshunt=1e9`, 1 ps maximum step | passes 3.6 ns (the run was cut there) |

The bench clock nets now carry 10 fF, a short route to the nine pins; no tolerance was loosened.
The ff lane is still open: the next step is a 1 ps maximum step at ff, which costs about
twice the run time, and a look at the trim-3 head and foot nodes of the delay line, which only
ff selects and which carry no capacitance of their own.
