# A smaller fixed tail slowed the ramp, the start and the load release

**Seen.** The light-load margin needs a smaller fixed tail, and each first cut of it moved another figure. With the core extracted (`signoff sim signoff/pandrop.toml BENCH --corner CORNER --samples 0`):

| Change | Figure | Before | After |
|---|---|---|---|
| PBIAS fast segment cut to one narrow unit (0.27 uA), ten tail units | startup_time at tt | 2.63 us | 2.88 us |
| 3 uA tail (six units of a 0.5 uA diode) | startup_time at ss_cold | 2.88 us | 3.65 us |
| 3 uA tail | fast_release_peak at tt | 1.267 V | 1.313 V |

In scratch copies of the load-step deck on the schematic, run outside signoff, the release from 2 mA to 0.1 mA at ff_hot and 1.98 V reached 1.347 V against 1.296 V before.

**Cause.** The bias bank's ramp is charged from PBIAS, so with a 0.27 uA diode the PBIAS node itself took about 0.8 us to settle after EN and READY came late. At start-up the pair is fully steered and only the fixed tail takes X down from VIN through Cc, at about 0.75 V/us with 3 uA against 2.5 V/us with 10 uA, so the gate reached the pass device's threshold 1 us later at ss_cold. A release from 2 mA ends at light load, where the loop now crosses at about 0.6 MHz instead of about 1.9 MHz, and the output overshoots for longer while the gate catches up.

**Fix.**

- PBIAS runs at 0.5 uA in fast mode (one unit), the tail has six units instead of ten, and the retention PBIAS string is 19 units instead of 31 so that the retention tail stays at 0.15 uA. The ramp has two PBIAS units. startup_time at tt was back to 2.62 us at that step, and is 2.68 us in the final run with the assists below.
- A slew assist (`slew_boost` in `cells/error_amp.spice`) pulls X down with up to about 9 uA once FB is more than about 45 mV below INP, and nothing in regulation. startup_time at ss_cold is 2.80 us in the final `signoff run`.
- A tail boost adds about 3.4 uA while X is within about two NMOS thresholds of the top of its range. That only happens at ff_hot at light load, where the first stage also lost gain near the pair's common source. In the scratch runs the ff_hot release peak is 1.306 V and the error with no load 2.4 % instead of 3.4 %.

Tried and dropped, all in the same scratch decks at tt and ff_hot:

| Attempt | Release peak, tt / ff_hot | Why dropped |
|---|---|---|
| assist that pushes X up once FB is about 45 mV above INP | 1.312 V / 1.347 V | acts only after the peak |
| the same at about 15 mV | 1.256 V / 1.268 V | conducts in regulation at ff_hot, where the margin falls to 2 deg |
| output clamp enabled in fast mode too | 1.312 V / 1.326 V | too slow and too weak (0.4 mA) |
| gate Miller capacitor of 2.3 pF or 3.9 pF | 1.312 V / 1.346 V | no effect on the release |
| fixed tail of 4 uA or 5 uA | 1.301 V / 1.334 V, 1.292 V / 1.324 V | light-load margin at ss_cold falls to 45 deg and 41 deg |

The release peak at tt is left at 1.3145 V with the core extracted, 5.5 mV inside the 1.32 V of the project row fast_release_peak. It is the thinnest margin of this change.
