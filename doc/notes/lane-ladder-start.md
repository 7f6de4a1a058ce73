# Lane deck: thresholds at zero for the whole run

The first tt lane run decided every symbol as 3 and counted 256 bit errors in 512, though the
TX pad carried every symbol right. The lane decks start from zero with ramped supplies (`uic`),
and each reference-ladder output has 4 pF of decoupling behind about 100 kohm of tree
resistance, a time constant near 0.4 us. The thresholds, and the clock receiver's reference,
stayed near 0 V for the whole 18 ns run.

Fix: the lane deck sets initial conditions on the three ladder outputs at the voltage of their
codes, as it already did for the strobe code filters. The ladder itself is unchanged; in the
product the codes are written long before traffic starts.
