# R-2R DAC: DNL read too early

**Cause.** The first DAC run counted one code every 200 ps and gave a DNL of 1.14 LSB at tt,
all of it at the 511 to 512 and 767 to 768 steps. With the comparator's 1.5 fF and 1 fF of wire
on the output, the ladder's 10 kohm output resistance gives about 26 ps, and the 350 mV MSB step
had not settled to a tenth of an LSB when it was read 180 ps in.

**Fix.** The testbench now holds each code for 400 ps and reads it 360 ps in. The DAC itself
was not changed. In the converter a trial code has 800 ps (the low half of the clock) to settle
before the next compare, more than 30 time constants.

**Run.** `detector_dac.sp` of the `detector` testbench at tt.
