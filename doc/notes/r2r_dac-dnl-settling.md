# R-2R DAC: DNL read too early

**Cause.** The first DAC run counted one code every 200 ps and gave a DNL of 1.14 LSB at tt,
all of it at the 511 to 512 and 767 to 768 steps. With the comparator's 1.5 fF and 1 fF of wire
on the output, the 10 kohm ladder of that time gave about 26 ps, and the 350 mV MSB step had
not settled to a tenth of an LSB when it was read 180 ps in.

**Fix.** The DAC was not changed for this. The testbench holds each code long enough to settle
to well under 0.01 LSB before it is read, now 1 ns held and read 900 ps in, since the ladder
carries a 20 fF output capacitor against kickback and settles in about 60 ps at tt and 80 ps at
ss. In the converter a trial code has the 800 ps low half of the clock before the next compare.

**Run.** `detector_dac.sp` of the `detector` testbench at tt (DNL 1.14 LSB at 200 ps a code,
0.027 LSB at 1 ns a code with the current DAC).
