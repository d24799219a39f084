# Fast mode rang at 5 mA

**Seen.** The first wake cycle at tt oscillated at about 60 MHz with the 5 mA RX load (VOUT swung between 1.0 V and 1.35 V) and settled at every lighter load. The stability bench, with the loop broken at the pass gate, gave -11.6 degrees at 5 mA and 63 degrees at 0.1 mA (`signoff sim signoff/pandrop.toml stability --corner tt`, schematic).

**Cause.** The follower sits inside the Cc loop. At 5 mA the output pole of the pass device is near 60 MHz while the gate pole (follower gm over about 6 pF of gate) was at 25 MHz. The inner loop through Cc crossed 0 dB near 60 MHz with no phase left. The 10 kOhm Rz made it worse, because Rz and the X node capacitance add a pole of their own to that loop near 30 MHz. A bench that breaks the loop at FB sees none of this.

**Fix.** Rz went from 10 kOhm to 1 kOhm, the follower source from 30 to 45 bias units (60 uA to 90 uA), and the pass device from 3.0 mm to 2.5 mm. The margin at 5 mA became 47.7 degrees and at 0.1 mA 49 degrees (same bench and corner). With the output clamp added later the same run gives 47.9 and 49.2 degrees. The stability bench keeps the break at the pass gate for every case.
