# Operating point of the clock path does not converge

**Cause.** With the AC-coupled receiver driving the strobe line, ngspice's operating point
fails (NaN on every node) even though each block converges alone. Gmin and source stepping,
`rshunt` and 1 Mohm bleeders on the strobe load plates did not help. A 20 kohm DC path in the
receiver let it converge once, but that value costs duty (see the receiver duty note).

**Workaround.** The path benches skip the operating point: they start with `uic` from zero and
ramp the supply over 50 ps. The lane deck will need the same start, or a nodeset on the
receiver output, until the cause is found.

**Run.** Path bench deck at tt with `op` in place of `tran`.
