# Model: the far tail drew each de-emphasis state on its own

**Cause.** The statistical eye summed the far slots as if each took any of the eight levels of
its code (four symbols times two de-emphasis states) independently. But a slot's state is set by
the MSB of the symbol before, so a low symbol is always followed by the segment up. Drawing
states apart allows sequences the driver can't send, and the far tail came out too wide at
every code above 0. The 1e-12 eye was pessimistic, more so at higher codes, so the de-emphasis
pick leaned toward low codes.

**Fix.** The tail is summed from the oldest slot forward as two distributions, one for each MSB
of the last symbol added. Each new slot takes its four symbols with probability 1/4 each and its
level from the state the previous MSB sets. The near patterns join the half that matches their
oldest symbol, which is also the newest far slot. On the ss level table and a seven-slot tail,
the old sum at code 2 reached 2.7 mV below and 2.5 mV above every sequence that can occur. The
new sum matches the enumeration within 0.2 mV (`tests/test_eye.py`). On a pin small enough to
enumerate, the eye matches the enumerated worst case within 0.4 mV, where the old sum was 9 mV
low (`tests/test_model.py`).

**Runs.** The model step (`python3 benches/model.py model`) on the ss block runs of commit
f70b6c3, with only the tail changed. Worst eye height at 1e-12 (mV) by de-emphasis code, with
0.5 mV rms noise and 0.4 ps rms jitter:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| before | -24.9 | -11.3 | -1.8 | -12.7 | -21.8 | -34.1 | -46.7 | -59.1 |
| tail summed by symbol | -24.9 | -9.9 | 1.2 | -7.4 | -14.4 | -24.8 | -35.3 | -46.7 |

Code 0 has no de-emphasis and does not move. The pick stays at code 2.
