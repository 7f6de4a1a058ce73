# Flow: the comparator's answer into the SAR register

**Symptom.** After the slicer trim and the receive duty search joined the logic (2,855 flops,
17,407 cells), the routed logic missed setup at the slow corner by 3.9 ps (`AKAPAM_FLOW_CORES=2
python3 flow/run.py`, before commit a06f4fb, which changes the SAR). With repair aiming 25 ps above
zero (`SETUP_SLACK_MARGIN = 25`) it missed by 15.6 ps. Both times the worst path ran from the
`compare_result` port into `correction.sar.approximation`.

**Cause.** The answer arrives 500 ps after the falling edge, counted from the mean arrival of
clk at the registers, and the SAR register sat on an early branch of the grown clock tree, 88 ps
ahead of that mean. The answer then went through the register's enable logic, six gates deep
(INV, AO21, AO21, a placement buffer, OR3, INV, AO21), because the approximation kept its value
through a plain enable. The sum and the range flag already took their whole next value for each
answer.

**Fix.** The approximation now takes its next value for each answer as well, both prepared from
the flops and kept through synthesis, and the answer selects at the register. The routed logic
then meets setup by 40.8 ps at slow and hold by 16.3 ps at fast with 0 routing and antenna
violations (`AKAPAM_FLOW_CORES=6 python3 flow/run.py --word-timing flow/word_timing.json` on the
SAR change, 632 s wall). The logic bench's 34 cases pass with the same figures as before.
