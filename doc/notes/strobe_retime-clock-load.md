# Strobe retiming flops: clock load on the receiver output

**Cause.** The first version of `strobe_retime` took ck into a 4-fin inverter, which drove ckn
for all seven flops and a second 4-fin inverter for ckp. That stage put 0.40 fF on ckfull at ss,
next to the strobe line's first stage and 1 fF of wire on the clock receiver's 4-fin output.
The receiver's pull-up is the weaker side at ss, so the extra load stretched its rising edge
more than its falling one. The rxpath bench (ss, code 64, tap 33) moved as follows:

| figure (ps) | without flops | 4-fin first stage | 1-fin first stage | final cell |
|---|---|---|---|---|
| receiver output duty error | -1.74 | -1.93 | -1.79 | -1.78 |
| strobe output duty error | -1.28 | -1.78 | -1.41 | -1.40 |
| phase buffer ck duty error | -1.70 | -2.19 | -1.83 | -1.82 |
| sampling quadrature error | 2.86 | 3.27 | 2.95 | 2.94 |

**Fix.** ck now sees a single 1-fin inverter, 0.09 to 0.13 fF from ss to ff (retime bench),
and a 6-fin stage behind it drives the local clocks (see the note on the split carry). The
extra stages cost about 10 ps of clock-to-q at ss (63 to 74 ps), which is of no consequence at
the line because its control filters take 400 ps. The slave inverter went from 1 to 2 fins at
the same time. The third column is the 1-fin stage driving two 4-fin inverters, the last one
the cell as committed.
