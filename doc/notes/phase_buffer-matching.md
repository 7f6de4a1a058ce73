# Phase buffer: crossing skew unequal between the four phases

**Cause.** Each phase buffer's ck/ckb crossing skew (ckb falling less ck rising) has a
mismatch sigma of 0.15 ps at tt, around a mean of 0.21 ps. A fit of the skew over the seeds'
threshold draws puts most of it in the first stage and the ckb driver. Per sigma of each device:

| device | fins | skew per device sigma (ps) |
|---|---|---|
| Nmn_invert | 16 | +0.089 |
| Nmn_ckb | 48 | -0.062 |
| Nmn_pass | 10 | -0.059 |
| Nmp_pass | 14 | -0.052 |

The plan asks the four buffers of a pin to match within 0.3 ps. With four independent buffers
the spread averages about twice the sigma, so 14 of the 30 seeds miss the 0.3 ps, and the worst
seed spreads 0.58 ps.

What the rule protects is the skew left at the detector's null, (a0 - a1 - a2 + a3)/4. From
the phase buffers alone it is at most 0.18 ps over the seeds. With one mux4's slot asymmetries
added (its own draws, bench clocks) it is at most 0.35 ps, 0.14 ps sigma. Both are inside the
0.5 ps that the residual skew budget gives unequal asymmetry.

**Fix.** Not done. The range of four normal samples stays under 4.4 sigma in 99 % of cases, so
the spread of four stays under 0.3 ps in 99 % of pins only if the sigma per buffer falls to
about 0.07 ps. That needs about four times the fins in `Nmn_invert`, the pass
gate and the output NMOS, with more clock power and a heavier delay-line load. The other way
is to budget the skew at the null directly, which changes the plan and needs its review.

**Run.** `mismatch` bench at tt (schematic), seeds 7001 to 7030, every device's `delvtrand`
drawn with sigma 15 mV / sqrt(nfin); skews read at codes 0 and 63 of the picked trim (2).
