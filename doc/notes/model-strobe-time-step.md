# Model: the strobe block run's time step

**Cause.** The model's receive clock table came from a block run at a 1 ps maximum step, while
the lane deck and every other block run use 2 ps. The same strobe path integrates to a longer
delay at 2 ps: on the tt block run of the CI run of commit b2a3c1b, run again by hand, the
pad-to-slicer-clock delay grew by 1.39, 1.18, 0.81, 1.00 and 0.74 ps on the rising phases at
strobe codes 0, 32, 64, 96 and 127, and by 0.65 to 1.20 ps on the falling phases. So in the
lane the slicers sampled about 1 ps later than the model placed them, which adds to the late
decisions of the lane rows (doc/notes/model-receive-timing.md).

**Fix.** The strobe block run takes the lane deck's 2 ps step. It also costs a third less
(84 CPU s against 125 at tt). A tanh-edged clock source in place of the PULSE saved another
15 s, but moved the delays by 0.19 ps at a 1 ps step, so the PULSE stays.

**What it leaves.** The 1 ps figures are the better estimate of the circuit, so the lane deck's
own receive clock path is about 1 ps slow through its time step. Halving the lane's step would
double its CPU, which CI can't hold. The datasheet's lane figures carry this.
