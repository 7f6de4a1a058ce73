# Slicer clock edges slow at ss

**Cause.** A final stage of 48 fins, then 64 fins, into 14.4 fF of slicer gates and 8 fF of wire
gave a 10 to 90 % rise of 14.3 ps at ss, against 12 ps. The PMOS is the weaker side at ss.

**Fix.** The final stage went to 88 fins of PMOS and 72 of NMOS, driven by a 24-fin stage.

**Run.** Path bench (`benches/strobe.py path`) at ss, code 0.
