# Predriver: input capacitance and rise/fall asymmetry

**Cause.** With a 14/18-fin input inverter the predriver put 2.14 fF on the mux4 output at ff,
over the 2 fF allowed. Shrinking that inverter also moved the pad rise/fall asymmetry `a`
strongly, by about 2 ps for every two fins moved between its NMOS and PMOS. At 12/12 fins
`a` reached +4.3 ps at ss. The fall path has two PMOS-driven stages and the rise path one, so
`a` also differs between ss and ff, by 0.7 to 2.5 ps depending on the trim.

**Fix.** The input inverter is 10/14 fins, and `a` is centred with the final PMOS widths
(150 fins on pu_n, 120 fins on pd) and the nor NMOS (40 fins).

**Run.** `driver` bench: input capacitance 1.33 / 1.17 / 1.59 fF and `a` of -0.36 / +0.48 /
-0.70 ps at tt / ss / ff.
