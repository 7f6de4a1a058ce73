# De-emphasis segment: slice resistance at ss

**Cause.** With 600 ohm slice resistors the code-7 de-emphasis was 6.15 to 6.22 dB at ss. The
select switch in series with each data device adds about 145 ohm to a slice at tt and 210 ohm
at ss, more than the slices of an ideal-resistor estimate carry, so the ss margin over 6 dB
was thin.

**Fix.** The slice resistor is 560 ohm (a slice is then about 705 ohm at tt).

**Run.** `driver` bench, `deemphasis_max_db`: 6.69 / 6.51 / 6.76 dB at tt / ss / ff.
