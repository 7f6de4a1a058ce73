# Lane bench: de-emphasised levels read as the wrong symbol

The ss calibration run stopped with "the TX pad does not carry the sent symbols", one bit off
in 128. The bench read the transmit pad mid-UI against the four levels with de-emphasis off,
and a symbol 3 after another 3, pulled down by de-emphasis code 2, sat at 0.609 V, below the
2-to-3 midpoint. The transmitter was right.

Fix: the pad is still aligned to the sent symbols over the whole run, but only the symbols sent
before the de-emphasis write are held to the plain levels. A test covers both sides of the
write.
