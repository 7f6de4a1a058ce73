# Divider latch too slow at first sizing

**Cause.** The first latches had 4-fin write devices on a 6-fin clocked tail and reset enable,
against 2-fin keeper pull-ups. The three-high stack barely overpowered the keeper, so i rose
48 ps after ck at tt, nearly the whole 50 ps half period. The output period stretched to 203 ps
and the divider was losing lock.

**Fix.** Write devices went to 6 fins and the tail and enable devices to 10 fins each. The
sampling buffer input was cut to 2 fins to lighten the latch nodes.

**Run.** Divider bench (`benches/strobe.py divider`) at tt, rising edges of i, q, ib and qb against ck.
