# Low-pass: ripple at 2.5 GHz over budget at ff

**Cause.** The low-pass had two sections of 20 kohm and 100 fF, 2 ns at tt. At ff both
`rscale` and `cscale` are 0.8, so a section is 1.28 ns, and the attenuation at 2.5 GHz falls
with the square of that. The ripple deck of the `detector` testbench read, peak to peak:

| pattern | tt | ss | ff |
|---|---|---|---|
| 1100 at 5 GHz (mV) | 0.097 | 0.043 | 0.249 |
| 11110000 at 2.5 GHz (mV) | 0.402 | 0.184 | 1.023 |

The plan asks for under 0.3 mV at 2.5 GHz, which was missed at tt and ff. Every correction
pattern repeats at 5 GHz, and there the worst was 0.25 mV at ff. Because the pattern period
divides the comparator clock, the comparator always samples the ripple at the same phase, so
it becomes a fixed error of a pattern.

Larger sections alone trade against settling. With two equal sections the slower pole is 2.6
times a section's RC, 7.5 ns at ss, and 32 cycles (51 ns) is under seven of those. Sections
of 3 ns would meet 0.3 mV at ff, but the slower pole at ss would be 11 ns, under five of them
in 32 cycles. A third equal section does not help either. Three equal sections whose slowest
pole settles as fast as the two did still ripple about 0.38 mV at ff, calculated from the
ladder's transfer function with the switch and bus in front. A second section at ten times the
impedance meets the ripple only with 10 fF on the comparator input, which its kickback would
move by about 15 mV.

**Fix.** Three sections whose impedance rises along the ladder: 20 kohm and 85 fF, 15 kohm
and 40 fF, 30 kohm and 50 fF. Because each section loads the one before it less, the three
poles interact less than equal sections would, and the slowest is 7.7 ns at ss against 7.9 ns
before. The first resistor stays at 20 kohm, so the ripple current through the pad switch and
the bus shift it causes do not change. The last five values were set together, from the
ladder's transfer function, for the least settling error at ss with the ripple under 0.25 mV
at ff and at least 50 fF on the comparator.

The cost is kickback. With 50 fF on its input the comparator moves the average 10.7 mV peak to
peak at each compare at tt, against 5.4 mV with 100 fF, and when it decides the same way every
cycle the input it sees sits 3.4 mV from the pad level instead of 1.8 mV. Near the null a
pattern and its complement convert through the same decisions, so this cancels with the
comparator's offset. The `detector` bench's comparator offset, which includes it, rises from
5.63 to 6.49 mV at tt, and the largest error of a measured offset from 0.110 to 0.125 ps.

**Runs.** `signoff sim signoff/akapam.toml detector --corner C --out build/det_C` at commit
1cf29a3 (schematic). The ripple deck now also steps the pad by half its swing (the 0001
average to the 1110 average) and reads what is left of the step 51.2 ns later, when the
converter makes its first decision.

| figure | tt | ss | ff |
|---|---|---|---|
| ripple at 5 GHz, peak to peak (mV) | 0.008 | 0.0025 | 0.032 |
| ripple at 2.5 GHz, peak to peak (mV) | 0.066 | 0.021 | 0.253 |
| step left at 51.2 ns (%) | 0.0084 | 0.161 | under 0.001 |
| largest error of a measured offset (ps) | 0.125 | 0.082 | 0.078 |
| comparator offset (mV) | 6.49 | 5.45 | 7.93 |
| 0001 to 1110 codes, difference | 256 | 257 | 255 |
| CPU seconds | 214 | 220 | 215 |

With the two-section low-pass put back (`lowpass.sp` of commit 1b7a213), the same bench gave
0.010 % left at 51.2 ns at tt, 0.110 ps of error and 5.63 mV of comparator offset. At ss its
ripple deck alone left 0.179 % of the step, run by hand on that corner's cells. At ss the
0.161 % is 0.27 mV of the 166 mV step, under half an LSB.

The kickback figures come from `benches/lowpass_kick.sp`, run by hand with ngspice in the tt
run folder of the `detector` bench at commit 1cf29a3. It holds the pad at 0.525 V and the reference 10 mV above,
and compares the low-pass as built with the two sections side by side.
