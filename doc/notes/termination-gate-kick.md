# Termination: switch gate kick bends the settled levels

**Cause.** The 1800-fin termination switch had its gate held by a 4-fin inverter. Its channel
couples each pad step onto the gate (17 mV at ss), and the small inverter took about 150 ps
to pull it back. The termination resistance, and with it the pad level, crept for several UI
after every transition, so the first UI after a full-swing transition read differently from
a settled one even with de-emphasis off.

**Fix.** The inverter NMOS holding the gate low is now 64 fins. The kick falls to 9 mV and
recovers within about 50 ps. The de-emphasis select gates got sized buffers for the same
reason.

**Run.** `driver` bench at ss, de-emphasis code 0: `deemphasis_min_db` went from 0.077 dB to
0.067 dB, then 0.070 dB after the final predriver trim. The pad still settles with about a
6 ps time constant, which is now the larger part of what remains.
