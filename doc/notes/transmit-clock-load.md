# Transmit phase clocks: unequal loads on ck0 to ck3

**Cause.** Every phase clock of a transmitter drives four mux4 and one retimer, but only ck1
and ck3 clock the serializers' slot latches, and only ck0 drives the clock divider. In the DQ
that leaves these clock gates on each phase, besides the muxes and the retimer:

| phase | gates | NMOS fins | PMOS fins |
|---|---|---|---|
| ck0 | divider | 10 | 10 |
| ck1 | two serializers | 12 | 20 |
| ck2 | none | 0 | 0 |
| ck3 | two serializers | 20 | 12 |

The ckb outputs carry none of them. A boundary of the pad is set by a rising ck and a falling
ckb, so the extra load delays the ck rise of its phase and moves that phase's crossing skew
(ckb falling less ck rising) by the same amount. The PMOS fins count for most of it, because
a PMOS gate loads the lower half of a rising edge and an NMOS gate the upper half. Thus ck1
rose 0.27 ps after ck3 at tt although both carry 32 fins.

The clock lane has no serializers, so there only ck0 differs, by the divider.

**Fix.** Gates with their channel tied to their own rail are added in `tx_slice` and
`ck_slice`, so every phase rises with the most loaded one (ck1 in the DQ, ck0 in the clock
lane). A tied gate loads a rising edge a little more than a latch's clock gate of the same
fins, so the counts were set on the `clock_load` deck at tt and then checked at ss and ff:

| slice | ck0 | ck1 | ck2 | ck3 |
|---|---|---|---|---|
| DQ | 8 N, 8 P | none | 12 N, 20 P | 13 P |
| clock lane | none | 8 N, 8 P | 8 N, 8 P | 8 N, 8 P |

They add 61 fins to the DQ and 48 to the clock lane, about 7 and 5 uW at 5 GHz.

**Runs.** `clock_load` deck (schematic), `signoff sim signoff/akapam.toml clock_load --corner C`,
before at commit f726c8b and after at commit 4d0b08b. The bench clocks are exact quadrature
at 50 % behind 50 ohm, every delay code is 32 at trim 1, and every slot sends 0. Each figure
is the mean of four cycles, one 1.25 GHz period.

Rise delay of ck from its bench clock and crossing skew, DQ (ps):

| corner | | ck0 | ck1 | ck2 | ck3 | spread |
|---|---|---|---|---|---|---|
| tt | delay before | 62.93 | 63.18 | 62.65 | 62.91 | 0.53 |
| tt | delay after | 63.17 | 63.18 | 63.21 | 63.16 | 0.04 |
| tt | skew before | -0.61 | -0.86 | -0.32 | -0.59 | 0.53 |
| tt | skew after | -0.85 | -0.86 | -0.89 | -0.84 | 0.04 |
| ss | delay before | 80.97 | 81.28 | 80.62 | 80.96 | 0.66 |
| ss | delay after | 81.29 | 81.28 | 81.33 | 81.28 | 0.05 |
| ss | skew before | -0.45 | -0.76 | -0.09 | -0.43 | 0.67 |
| ss | skew after | -0.77 | -0.76 | -0.81 | -0.76 | 0.05 |
| ff | delay before | 51.46 | 51.68 | 51.26 | 51.43 | 0.42 |
| ff | delay after | 51.67 | 51.68 | 51.70 | 51.64 | 0.06 |
| ff | skew before | -0.66 | -0.88 | -0.45 | -0.63 | 0.43 |
| ff | skew after | -0.87 | -0.88 | -0.90 | -0.84 | 0.06 |

In the clock lane ck0 rose 0.34, 0.40 and 0.21 ps after the other three at tt, ss and ff
before, and the four now rise within 0.005 ps at every corner. The ck edges (10 to 90 %) of
the DQ now lie between 5.16 and 5.29 ps at tt, against 4.57 to 5.25 ps before.

Before the fix the skew at the detector's null, (a0 - a1 - a2 + a3)/4, stayed near zero only
because the divider's load on ck0 happened to equal the difference between ck1 and ck3. The
fall-rise differences that do not cancel, a2 - a0 and a3 - a1, were 0.28 and 0.27 ps at tt and
enter the DQ's I and Q duty directly. They are now 0.04 and 0.01 ps.
