# Strobe range short at ff

**Cause.** With a 0.1 fF unit load the strobe range was 67.6 ps at tt and 114 ps at ss, so ff
was heading for about 45 ps against the 60 ps needed. A switched load here moves by about 2.8
times from ff to ss, because the designed capacitors follow `cscale` as well as the drive.

**First fix.** The unit went to 0.135 fF (1.08 fF a slot). The ff range rose to 51.6 ps, still
short.

**Second attempt.** At 0.16 fF the ff range reached 62.2 ps, but at ss and code 127 each loaded
stage slewed so slowly that the 10 GHz clock died by the tenth stage and the divider stopped.
The unit was set back to 0.135 fF, and the ff range stays short.

**Next step.** The range per stage is bounded by the slew a stage may have at ss, so more range
needs more stages. Twenty stages with the same slot plan would fit 60 ps at ff but need about
66 devices against the budget of 60.

**Run.** Path bench (`benches/strobe.py path`) at tt, ss and ff, codes 0, 64 and 127.
