# Low-pass: ripple at 2.5 GHz over budget at ff

**Cause.** Each section is 20 kohm and 100 fF, 2 ns at tt. At ff both `rscale` and `cscale`
are 0.8, so a section is 1.28 ns, and the attenuation at 2.5 GHz falls with the square of
that. The ripple deck of the `detector` testbench reads, peak to peak:

| pattern | tt | ss | ff |
|---|---|---|---|
| 1100 at 5 GHz (mV) | 0.097 | 0.043 | 0.249 |
| 11110000 at 2.5 GHz (mV) | 0.402 | 0.184 | 1.023 |

The plan asks for under 0.3 mV at 2.5 GHz, which is missed at tt and ff. Every correction
pattern repeats at 5 GHz, and there the worst is 0.25 mV at ff. Because the pattern period
divides the comparator clock, the comparator always samples the ripple at the same phase, so
it becomes a fixed error of a pattern. The timing errors of the testbench (0.11 ps at ff)
include it.

**Not fixed yet.** Larger sections alone trade against settling. With two equal sections the
slower pole is 2.6 times a section's RC, 7.5 ns at ss, and 32 cycles (51 ns) is under seven of
those. Sections of 3 ns would meet 0.3 mV peak to peak at ff, but the slower pole at ss would
be 11 ns, under five of them in 32 cycles.
A third section, or a second section at ten times the impedance so the poles no longer
interact, would meet both. The second choice puts only 10 fF on the comparator input, which
the kickback would then move by about 15 mV.

**Run.** `detector_ripple.sp` of the `detector` testbench at tt, ss and ff.
