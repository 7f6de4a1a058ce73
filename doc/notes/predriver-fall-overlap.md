# Predriver: slow pad fall from pull-up and pull-down overlap

**Cause.** The first predriver had final inverters of 48/40 fins (pu_n) and 32/28 fins (pd),
a nor stage with 24-fin series PMOS and a 10-fin NMOS, and a nand stage with 16-fin series NMOS.
At ss the segment gates moved with 20 to 30 ps edges, and on a pad fall pd rose about 8 ps
before pu_n. The pull-down came on while the pull-up was still on, so the pad fell in two
steps.

**Fix.** The final inverters were raised to 150/150 fins (pu_n) and 110/120 fins (pd) and the
middle stage was resized (nor NMOS 40 fins, nand series pair 48 fins) so that pu_n and pd
cross within about 1 ps of each other in both directions.

**Run.** `driver` bench at ss: pad fall 10 to 90 % went from 20.9 ps to 12.5 ps, and the pad
rise from 13.4 ps to 10.9 ps.
