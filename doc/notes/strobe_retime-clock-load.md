# Strobe retiming flops: clock load on the receiver output

**Cause.** The first version of `strobe_retime` took ck into a 4-fin inverter, which drove ckn
for all seven flops and a second 4-fin inverter for ckp. That stage put 0.40 fF on ckfull at ss,
next to the strobe line's first stage and 1 fF of wire on the clock receiver's 4-fin output.
The receiver's pull-up is the weaker side at ss, so the extra load stretched its rising edge
more than its falling one. The rxpath bench (ss, code 64, tap 33) moved as follows:

| figure (ps) | without flops | 4-fin first stage | 1-fin first stage |
|---|---|---|---|
| receiver output duty error | -1.74 | -1.93 | -1.79 |
| strobe output duty error | -1.28 | -1.78 | -1.41 |
| phase buffer ck duty error | -1.70 | -2.19 | -1.83 |
| sampling quadrature error | 2.86 | 3.27 | 2.95 |

**Fix.** ck now sees a single 1-fin inverter (0.096 fF at ss, read by the retime bench), which
drives a 4-fin inverter for ckp and a third 4-fin inverter for ckn. The extra stage costs about
9 ps of clock-to-q at ss (63 to 72 ps), which is of no consequence at the line because its
control filters take 400 ps. The slave inverter went from 1 to 2 fins at the same time.
