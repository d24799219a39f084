# Sizing notes

## Thresholds

The first thing we looked at in the gm/ID tables was the threshold of pfet_01v8, and it is the number that shapes the whole design. In this PDK the PMOS threshold is high and it rolls off steeply below l = 0.25 um. The table below is printed by

    python3 -m pandrop.gmid --out build/gmid --report

which runs the DC sweeps (w = 5 um, |V_DS| = 0.6 V) at the three locked corners and lists the BSIM4 vth and the V_GS at 100 nA x W/L.

| pfet_01v8, \|V_th\| (V) | l = 0.15 | 0.18 | 0.25 | 0.5 | 1 | 2 |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.730 | 0.828 | 0.909 | 0.983 | 1.022 | 1.036 |
| ss, 0 C | 0.857 | 0.916 | 0.984 | 1.043 | 1.076 | 1.088 |
| ff, 85 C | 0.495 | 0.665 | 0.775 | 0.871 | 0.919 | 0.936 |

At ss and 0 C the threshold is 0.86 V even at minimum length and close to 1.1 V for long devices, and VIN is only 1.62 V there. The nfet_01v8 thresholds are unremarkable (0.55 V to 0.75 V). The weak-inversion slope of pfet_01v8 is also poor: gm/ID tops out near 15 /V to 17 /V, against 20 /V to 22 /V for the NMOS.

Three consequences follow, and they are the reason for most sizes in `cells/`:

1. Every PMOS in the signal path is either short (follower and pass device, where V_SG must be small) or sits deep in weak inversion (the input pair, l = 0.5 um and w = 120 um, so that V_SG stays near 0.9 V at 5 uA).
2. A follower cannot take the pass gate low enough at ss_cold and 1.62 V. The lowest gate voltage is x_min + V_SG(follower), about 0.1 V + 0.8 V there, which leaves the pass device about 0.7 V of V_SG, below its threshold at l = 0.18 um. With a follower alone the regulator dropped out above a few hundred microamps at that corner.
3. At ff_hot and 1.98 V the short follower's V_SG collapses to about 0.15 V (DIBL at 1.7 V of V_DS), so its gate ceiling is about 1.72 V and a short pass device leaks more than a 1 uA retention load takes.

Items 2 and 3 pull the follower and pass lengths in opposite directions, which is why each mode now has its own path. The fast path keeps a short follower and pass device and gets a class-AB pull-down (the gate floor) for the bottom of its range. The retention path has a long follower and a long pass device for the top of its range. The attempts are recorded in `doc/failures/gate-range-window.md`.

## Devices as sized

| Device | Size | Reason |
|---|---|---|
| Fast pass device | 250 x (w = 10, l = 0.18) | 5 mA at tt and 1.62 V with the gate floor's help at ss_cold; shorter lengths leak at ff_hot |
| Sense device | w = 9.75, l = 0.18, beside the fast pass device | 1:256 of the load current into the pair's tail, about 19.5 uA at 5 mA, for supply rejection at heavy load; the search had 1:400 on its 10 uA tail, and 1:256 on the 3 uA tail keeps the 22.5 uA at 5 mA |
| Retention pass device | 500 x (w = 10, l = 0.25) | the longer channel leaks about ten times less per micron at ff_hot, and 5 mm still carries 200 uA at ss_cold |
| Input pair | w = 234.86, l = 0.48 | from the search; long for gain, wide for weak inversion and tail headroom at 1.62 V |
| NMOS load | w = 27.68, l = 4.65 | from the search; long for gain |
| Fast follower | 40 x (w = 8.45, l = 0.15) | width from the search; short for a low V_SG at the floor and for supply rejection |
| Retention follower | 39 x (w = 16, l = 0.24) | from the search, within bounds that keep ss_cold at 200 uA out of dropout; a large V_SG at ff_hot sets the ceiling at 1 uA |
| Follower sources | 42 PFOL units (84 uA, fast) and 50 PRET units (2.5 uA in retention, about 6.7 uA in the hold after MODE falls) | from the search; fast gate pole above the inner-loop crossover at 5 mA, retention gate pole above 600 kHz |
| Tail | 6 bias units, 3 uA fast and 0.15 uA in retention, plus the sense current, and 3.4 uA more near the ceiling of X | the search's 10 uA fixed tail put the light-load crossover too close to the output pole (42.7 deg at 0.1 mA by the FB break); the smaller tail and the larger sense share keep the tail at 5 mA |
| Cc, Rz | 3.7 pF MIM, 873 Ohm res_high_po | from the search; small Rz keeps the inner loop from ringing at 5 mA |
| Gate Miller capacitor | 1.2 pF MIM from VOUT to GATE_FAST | 48 degrees at ss_cold and 5 mA with the floor acting on the schematic with 1 pF, against 38 without; 1.2 pF returns the 3 degrees that the drawn core's wiring takes |
| Gate floor | pair of w = 4, l = 0.25 on 3 PFOL units, level 0.12 V, dead zone 0.3 uA, 1:37 mirror (diode l = 0.5, 14 sinks of w = 0.84, l = 0.3), 1 pF from the gate to its level, a level clamp (w = 1, l = 1) on the dead-zone diode's gate | off above x of about 0.3 V, up to about 185 uA of sink; the long diode keeps the ratio under mismatch (`doc/failures/gate-range-window.md`) |
| Clamp sense | tail 60 PRET units (3 uA, retention only), pair 5 x (w = 10, l = 0.5) against 3, NMOS mirror w = 2, l = 2 | trips about 40 mV above 1.2 V at 85 C, clear of the ff_hot retention error with mismatch, and holds the release peak at ss_cold to 1.32 V |
| Clamp sink | 200 x (w = 1, l = 0.15) on VOUT, mirrored from a w = 1, l = 0.15 diode | up to 0.4 mA; 300 copies loaded OVR and gave 1.32 V at ss_cold |
| Soft-start | 4 x 17.5 kOhm and 4.8 pF | tau of 0.34 us at tt; the output enters its 1 % band about 4.6 tau after READY, and the high passives at 85 C and 1.98 V stretch the ramp by about 30 % (`doc/failures/startup-crossings.md`) |

The bias unit is pfet_01v8 w = 2, l = 1, the same device as the PMOS diodes of the bias bank.

## Amplifier search

The amplifier sizes are searched by `make size`, the auto-adjusting hybrid quantum genetic algorithm of "An Auto-Adjusting Hybrid Quantum Genetic Algorithm-Spectre Platform for the Multi-objective Optimization of Analog Circuit Sizing" (sections 3.1 to 3.8, with the fitness of section 5.3). The fitness is UGB x CL / Itotal x tan(PM) / tan(60 deg), the worse of the two modes, each taken at both ends of its load range. It is zero when a device leaves saturation (both load ends of each mode at tt, and the lightest load of each mode at ff_hot and 1.98 V), when any crossing has less than 45 degrees, or when the outer-loop crossover at 5 mA is below 2.3 MHz. Margins above 70 degrees count as 70 degrees in the tangent. The runner, its settings and its record are described in `runs/sizing/README.md`.

On the first-release topology every one of the 1600 designs of the full search scored zero, all for the saturation check at ff_hot and 1.98 V with the lightest retention load, because no amplifier size could lift a single gate high enough there. With the gate range split into two paths the search has something to rank. It also zeroes a design that draws more than the quiescent limits at tt, because the merit alone divides by the current and the first run on the new topology picked a design that drew 122.5 uA at 5 mA.

The present run (`runs/sizing/`, 100 generations of 16, 35 minutes on 6 workers) found three feasible designs, and its best, with a fitness of 0.357, is typed into `cells/error_amp.spice` and `cells/pass_stage.spice` with the run named beside each device. Most of the space fails the saturation checks at the top of the gate range. The search sees neither ss_cold nor supply rejection nor the MODE handover, so the chosen design is judged on every testbench by `signoff run`. The gate floor, the bias bank, the clamp and the pass devices remain hand sizes (table above), because the search evaluates only tt and ff_hot, where the floor is off.
