# Pass current surged when MODE rose

**Seen.** In the wake cycle at tt, MODE rising at 150 uA sent VOUT to 1.36 V and then down to 1.10 V within 0.3 us (`signoff sim signoff/pandrop.toml wake --corner tt`, schematic).

**Cause.** The 39 MODE-selected follower fingers joined within about 10 ns, while PFOL needs about 0.15 us to move to its fast-mode level. For that time the follower ran 40 fingers on the retention current, its V_SG fell, the gate dropped by about 0.15 V and the pass device surged.

**Fix.** The finger switch is now driven through an inverter pair whose second pull-up is weak (w = 0.42 um, l = 8 um) into a small MIM, which stretches the turn-on edge while the turn-off stays fast. VOUT stayed between 1.179 V and 1.209 V when MODE rose (figures mode_rise_low_v and mode_rise_peak_v, same run); with the output clamp added later it stays between 1.180 V and 1.216 V. A pull-up of l = 2 um gave 1.154 V to 1.264 V and one of l = 4 um with a larger MIM 1.178 V to 1.212 V.
