# Receiver duty error from the DC path

**Cause.** A DC path Rd from each pair output to its self-biased inverter input was added so
that the output has a defined level with no clock. With Rd equal to the 20 kohm feedback
resistor Rf, the input of each inverter moves off its trip point by about
(Vpair - Vtrip) Rf / ((1 + A) Rd), where A is the inverter gain. The pair output sat near 0.6 V
against a trip point near 0.35 V. At tt the output high time was 15.4 ps short of 50 ps.

**Fix.** The pair loads went from 1.5 to 4.5 kohm so the pair output sits near the trip point,
and Rd went to 300 kohm. The error at tt and 0.525 V common mode dropped to -0.86 ps.

**Run.** Path bench (`benches/strobe.py path` and `receiver`) at tt.
