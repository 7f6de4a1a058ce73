# Lane: RLM at the transmit pad misses at ss

The lane measures RLM on a staircase of four UI per level at the transmit pad, with
de-emphasis off. It gives 0.929 at tt and 0.865 at ss against 0.92, while the driver bench,
with the 40 ohm termination right at the pad, gives 0.985 and 0.988. At the lane's pad each
level still droops through the channel's transient after its step: level 0 falls from 338 to
300 mV over its four UI at tt.

Not fixed yet. The next run should hold each level for 16 UI or more, so that the pad settles
to its DC level before it is sampled, and compare the result with the driver bench.
