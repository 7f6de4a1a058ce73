# serializer: second-half bits lost to charge sharing

**Cause.** The second half of each word (`d8` to `d15`) first went through the C2MOS load latch
and then a pass gate that held it while clk1g25 was low. The pass gate is open while clk1g25 is
high, which is exactly when the load latch is opaque and its node is undriven, so the two
nodes shared their charge and settled near mid-rail.

**Fix.** The order is swapped. A pass gate takes the bit from the logic's driver while clk1g25
is low, and a C2MOS latch, transparent while clk1g25 is high, holds it for the second half. The
pass gate now charges only a latch input, and the latch node drives only a gate. The polarity
of the path and the device count (200) are unchanged.

**Run.** Development transmitter data-path bench (divider, two serializers, four retimers, four
mux4) at tt: 25 of 383 mux output samples were wrong, all of them bits 8 to 15. After the fix
the same bench gave no errors at tt, ss and ff.
