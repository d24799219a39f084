# The pass gate range does not close at ss_cold and ff_hot

**Seen.** At ss_cold (1.62 V) the regulator drops out above a few hundred microamps: the wake cycle gives 0.09 V at 2 mA. At ff_hot (1.98 V) it cannot hold a light retention load: 1.90 V at 1 uA and 1.31 V at 200 uA. Both from the operating point of the whole regulator and from `signoff sim signoff/pandrop.toml wake --corner ss_cold` (and `ff_hot`), schematic. tt, ss at 1.98 V and ff at 1.62 V regulate within 4 %. These figures and the table below predate the output clamp; with it the clamp sinks the leakage at ff_hot and holds VOUT near 1.31 V at 1 uA (`signoff sim signoff/pandrop.toml regulation --corner ff_hot`, 9.2 % high at 1.98 V).

**Cause.** The gate can move only between x_min + V_SG(follower) and V(INP) + V_SG(pair) - V_SD,sat + V_SG(follower). With pfet_01v8 thresholds of 0.86 V at ss and 0 C (l = 0.15 um) the floor is too high for 5 mA through any pass device of sensible size. At ff and 85 C the short follower's V_SG collapses to about 0.15 V, so the ceiling is about 1.72 V where the pass device needs about 1.85 V. Lengthening the follower or the pass device raises the ceiling and the floor together.

**Attempts.** Each was simulated at the operating point of the whole regulator (ff_hot at 1.98 V, tt at 1.62 V and 5 mA):

| Attempt | ff_hot, 1 uA | tt, 1.62 V, 5 mA |
|---|---|---|
| follower l = 0.15, pass l = 0.18 (as built) | 1.90 V | 1.181 V |
| follower l = 0.18, pass l = 0.18 | 1.33 V | 0.96 V (dropout) |
| follower l = 0.25, pass l = 0.18 | 1.224 V | dropout |
| follower l = 0.25 w = 24, pass l = 0.2 | 1.221 V | dropout |

**Status.** Closed by splitting the gate range. The retention end at ff_hot has its own path, a long follower onto a long retention pass device, and holds 2.48 % at 1.98 V and 1 uA. The fast end at ss_cold is closed by the gate floor of the next section.

## Gate floor at ss_cold

**Design.** The fast end at ss_cold is closed by a pull-down on the pass gate, `gate_floor` in `cells/error_amp.spice`. A small PMOS pair (5.5 uA tail) compares X with LEVEL, 0.12 V at tt and 0.13 V at ss_cold, and its X side drives an NMOS mirror of about 1:37 that sinks up to about 185 uA from GATE. The loop then holds X near LEVEL, where the first stage still has gain, and the gate goes as low as the load needs (0.62 V at ss_cold, 1.62 V and 5 mA, and 0.40 V at 40 mA). A dead zone of 0.3 uA at the mirror input keeps the sink at zero while X is above about 0.3 V, which covers every fast load at tt and 1.8 V and at ff_hot. A 1 pF capacitor from GATE to LEVEL makes the floor hold the gate at X plus a constant above 0.75 MHz, so the gate stays a low-impedance node after the follower has let go. A 1 pF Miller capacitor from VOUT to GATE in `cells/pass_stage.spice` takes the margin at 5 mA from 38 to 48 degrees.

**Attempts that fell short.** Each was run on the stability bench with the loop broken at the pass gate, ss_cold at 1.62 V, at 0.1, 0.2, 0.5, 1, 2 and 5 mA.

A steep pair (w = 20 um, l = 0.5 um, undegenerated) with 30 mirror copies straight onto the gate regulated within 1.8 % at 5 mA but gave 48, 33, 3, -13, -21 and -23 degrees. Once the follower has let go, the gain from X to the gate is the floor's transconductance over the gate's own conductance, about 6 at 1 mA, and the inner loop through Cc then crosses near 20 MHz with two integrating nodes in it.

The same floor with a Miller capacitor from VOUT to GATE of 1 pF to 3 pF and nothing else reached 34 degrees at 5 mA but fell to 27 degrees at 0.2 mA and 14 degrees at 0.5 mA. To flatten a gate stage with a gain of 6, the capacitor must be so large that the output pole moves under the crossing at light load, and at tt it already cost 5 degrees at 0.1 mA.

A capacitor from GATE to the mirror input (0.2 pF to 1 pF) gave between -11 and 34 degrees, and 6 degrees or less at 5 mA. It integrates the pair's current instead of setting a gain, so the gate is still an integrating node.

Degenerating the pair with 50 kOhm in each source, to keep its gain from X small, left the floor on at tt: 25 uA at 1.8 V and 5 mA, 2 uA at 0.1 mA. To go from off to 90 uA within the 0.2 V between X at tt and 5 mA and the first stage's own floor, the floor needs at least 0.45 mS, so degeneration cannot make its gain small.

A low-pass filter at the pair's X input (50 kOhm with 0.1 pF to 0.3 pF) removed the floor's drive at high frequency and cost phase in the outer loop instead: with 0.1 pF, 50 degrees at 0.5 mA and -5 degrees at 5 mA.

Shunt feedback from GATE into the pair's common source through 10 pF and 5 kOhm gave the gate its low impedance and, with a 1 pF Miller capacitor, every margin from 47 to 67 degrees. At start-up, though, the gate falls by about 0.9 V when EN rises, the 10 pF dragged the common source below VSS, and the 5 uA tail needed 2.5 us to recharge it: the 5 mA start at ss_cold took 4.75 us (`signoff sim signoff/pandrop.toml startup --corner ss_cold`). Feeding the gate into LEVEL instead needs 1 pF behind the 210 kOhm that LEVEL already has, and the pair sees it as a differential signal, so the common source stays still.

Without the dead zone the floor still took 3 uA to 9 uA at tt, 1.8 V and 5 mA, because the pair passed 0.1 uA and the short sinks copied it with the gain of their DIBL.

A mirror of minimum devices (w = 0.42 um, l = 0.15 um, the 38 sinks as one instance with m=38) met every nominal figure, but 10 of 30 mismatch samples of the regulation bench dropped out at ss_cold and 1.62 V (`signoff sim signoff/pandrop.toml regulation --corner ss_cold`). In weak inversion a threshold step between diode and sinks scales the ratio exponentially, and one sample kept 7 uA of sink for 4.3 uA in the diode. With l = 1 um the mismatch was gone but the mirror pole left 9 degrees at 5 mA. The diode is now l = 0.5 um and the sinks are 14 separate devices of w = 0.84 um and l = 0.3 um.

**Result.** The figures below were taken when the floor was first built, on the regulator with one gate for both modes, from `signoff sim signoff/pandrop.toml BENCH --corner CORNER` on the schematic. Phase margins are in fast mode, with one 0 dB crossing in every case. The follower source carries 87 uA to 90 uA in every case, and the floor current is given beside it.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| regulation, fast error at 1.62 V / 1.98 V | 1.55 % / 0.85 % | 1.19 % / 0.39 % | 0.73 % / 2.10 % |
| regulation, fast error with mismatch, 3 sigma of 30 | 3.48 % | 2.05 % | 2.98 % |
| phase margin at 0.1 mA | 49.7 deg | 47.4 deg | 51.2 deg |
| phase margin at 0.2, 0.5, 1, 2 mA | 61.1, 65.1, 59.6, 52.5 deg | 59.2, 68.4, 67.7, 63.1 deg | 57.6, 68.4, 69.5, 66.3 deg |
| phase margin at 5 mA | 47.9 deg | 58.0 deg | 62.6 deg |
| floor current at 0.1 mA / 5 mA | 47.7 uA / 86.1 uA | below 10 pA | below 0.1 nA |
| start-up time and peak at 5 mA | 2.21 us, 1.18 V | 1.89 us, 1.19 V | 1.55 us, 1.64 V |
| load step undershoot | 42 mV | 45 mV | 56 mV |
| floor's own bias current | | 6.35 uA | |
| wake, worst error | 1.55 % | | |
| supply rejection at 100 kHz | 32.7 dB | 24.1 dB | 24.5 dB |

At ss_cold and 1.98 V (`--at vdd=1.98`) the fast margins are 47.8 degrees to 67.4 degrees, with 5 uA of floor current at 5 mA. At tt the Miller capacitor costs 1.9 degrees at 0.1 mA (49.2 degrees before) and adds 10 degrees at 5 mA (47.9 before). Because fast and retention share one gate in this release, the 1 pF to LEVEL and the Miller capacitor also load the retention gate: the retention margin at 1 uA went from 58.5 to 55.6 degrees at tt. Once the fast path has its own gate, the floor and the Miller capacitor move there and retention is left as it was.

**In the two-path regulator.** The floor moved onto GATE_FAST unchanged, enabled by FAST_ON. Its level was then raised from about 0.12 V to about 0.19 V (level resistor l = 700 um), because at ss_cold x ran down to 0.07 V at 5 mA, where the mirror load leaves saturation, and the fast error reached 4.36 % at 3 sigma. With the higher level it is 1.98 % (`signoff sim signoff/pandrop.toml regulation --corner ss_cold`). With the amplifier from the sizing search the full run (`signoff run signoff/pandrop.toml`, schematic) gives a fast error of 0.88 % at ss_cold (1.52 % at 3 sigma), margins of 46.8 to 70.4 degrees over 0.1 mA to 5 mA at ss_cold with 71 uA to 82 uA in the floor, a 5 mA start in 2.82 us and 114.6 uA in fast mode at tt. At tt and 5 mA the floor now takes about 12 uA, and at ff_hot it stays below 0.1 nA. The gate range window is closed at all three corners.
