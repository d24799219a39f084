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

**Status.** Open. The rows that need ss_cold at heavy load or ff_hot at light load stay on the pending list. Closing the window needs more gate range than the named topology gives with these thresholds, for example a lower-threshold PMOS or an output stage whose gate is referred to VIN; both change the specification's device or topology list.
