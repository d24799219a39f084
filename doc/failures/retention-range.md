# The retention follower sets both ends of the retention range

**Seen.** With the amplifier from the sizing search in place, the retention rows passed or failed depending on the retention follower alone. At ss_cold, 1.62 V and 200 uA, x sits on the first stage's floor (about 0.06 V) and the mismatch spread grows. At ff_hot, 1.98 V and 1 uA, the retention error approaches the output clamp's trip, and samples with an unlucky offset regulate with the clamp sink conducting. All figures below come from the regulation testbench with its 30 mismatch samples (`signoff sim signoff/pandrop.toml regulation --corner C` or the full `signoff run`, schematic).

**Cause.** The retention gate must reach from about 0.79 V (200 uA at ss_cold) to about 1.63 V (1 uA at ff_hot), and x can move only between its floor and the pair's common source. A wider or shorter retention follower has a smaller V_SG, which helps the floor and costs the ceiling, and a narrower one does the opposite. The search scores tt and the top of the range at ff_hot by saturation only, so it sees neither the ss_cold floor nor the clamp's trip, and its best design chose 39 fingers at l = 0.24 um.

**Attempts.**

| Retention follower, clamp pair | ss_cold, 3 sigma | ff_hot at 1.98 V, 3 sigma | Worst clamp current at ff_hot | Release peak |
|---|---|---|---|---|
| 39 x (16 um, l = 0.24 um), 5:3 (from the search) | 1.37 % | 3.88 % | 0.38 uA, four samples above 0.2 uA | 1.31 V |
| 39 fingers, 2:1 | not run | not run | 0.02 uA (nominal run) | 1.34 V at ss_cold, 1.32 V at tt |
| 20 x (16 um, l = 0.25 um), 5:3 | 4.11 % (missed) | not kept | not kept | 1.32 V |
| 30 x (16 um, l = 0.25 um), 5:3 (as built) | 1.97 % | 3.32 % | 0.13 uA | see the README |

With the hand-sized amplifier of the first cut, the same 20 fingers had given 2.63 % at ff_hot (3:2 clamp pair, 2 uA clamp tail) and at most 0.07 uA in the clamp sink over the ff_hot samples (5:3 pair, 3 uA tail). The ff_hot figures of the 20-finger run with the searched amplifier were not kept.

**Status.** 30 fingers meet both mismatch rows and the release peak. The plan asks for the ff_hot error plus three sigma to stay one sigma below the clamp's trip (about 3.4 % at 85 C). That is not met: 3.32 % at 3 sigma leaves less than one sigma, and the worst sample puts 0.13 uA into the sink, against a 1 uA load. Its small retention step still rings by under 0.6 %, so the clamp's own loop does not show. The item stands as clamp_margin in `signoff/pending`. A larger trip needs a faster clamp to keep the release peak, and the 8 uA retention budget leaves about 0.5 uA for that.
