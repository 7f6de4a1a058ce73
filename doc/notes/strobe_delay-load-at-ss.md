# strobe_delay: the 10 GHz clock dies at high codes at ss

The lane bench's table deck drives the strobe line from a 50 ohm source with 15 ps ramps at
exactly 50 % duty. At ss (0.665 V, 105 C) the clock passes at codes 0 to 64 but not at 96 or
127: by the ninth of the sixteen loaded stages the edges are slower than the 50 ps half
period and the pulse never reaches the switching point again. At tt and ff every code passes.
The same table deck gives 51.2 ps from code 0 to 127 at ff, short of the 60 ps budget.

Both faults have one cause: sixteen stages carry the whole 7-bit load, so each stage is too
slow at ss when fully loaded and too fast at ff. The cure is more stages with less load each
(about twenty), which the corners will need. Until then the lane bench ends the strobe table
at the first code that passes no clock and keeps the strobe inside the working codes, which
still span more than one UI at ss (about 70 ps from code 0 to 64).
