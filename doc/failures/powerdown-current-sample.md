# Power-down current read from one sample

**Seen.** With the output clamp added, the quiescent bench printed powerdown_vout_high_ua = -0.79 uA at tt: current flowing back into VIN 10 us after EN fell (`signoff sim signoff/pandrop.toml quiescent --corner tt`, schematic). Before the clamp the same figure was 0.13 uA.

**Cause.** A measurement fault, not a circuit one. After EN falls, the current of the VIN source alternates between about +0.94 uA and -1.11 uA from one time step to the next, the ringing of trapezoidal integration, while every device current from VIN is below 0.1 uA. The post script read one sample at 160 us, so its figure depended on which step landed there; the clamp only moved the time steps. In the regulated windows the ringing is below 1 nA, so the quiescent rows were not affected.

**Fix.** `pandrop/waves.py` has a time-weighted mean over a window (known-answer test with an alternating current in `tests/test_waves.py`). The quiescent post takes every current as the mean over the microsecond before its point, and the power-down current after EN falls as the mean from 159 us to 161 us; `tests/test_posts.py` plants the alternation in its synthetic supply current. The figure is now 0.072 uA at tt, and the quiescent rows are unchanged (103.9 uA and 6.39 uA).
