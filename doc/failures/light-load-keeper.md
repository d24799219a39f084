# The first keepers held too little, oscillated, or hid from the gate break

**Seen.** Fast mode below 0.1 mA needs a keeper that holds the pass current up. Three first cuts failed in a scratch copy of the stability deck that breaks the loop at the fast gate, at FB and at OVR, run in ngspice on the schematic outside signoff with the tail at 5 uA.

| Keeper | Corner, no load | Gate break | FB break | Keeper loop at OVR |
|---|---|---|---|---|
| holding about 50 uA, no capacitor on its diode node | tt | no crossing | -80 deg | -9 deg |
| same, 0.8 pF on the diode node | tt | no crossing | 27 deg | 53 deg |
| same, 5 pF on the diode node | tt, ss_cold | no crossing | 42.6, 35.3 deg | 92.7, 93.2 deg |

A plain 50 uA hold also left ff_hot at 1.98 V with the output 5.6 % high at 50 uA in the same scratch runs, because the fast pass device at the top of its gate range still passes about 55 uA there.

**Cause.** Three separate faults.

1. The keeper's sink changes VOUT, the main loop moves the gate, and the sense finger sees the gate, so the keeper's loop runs through the whole main loop. Its own poles (the diode node and OVR, a few MHz at 0.05 uA and 0.4 uA) sat next to the main loop's crossover, and with a loop gain of about 10 it oscillated. Once slow enough to be stable, it still adds lag at the main crossover in proportion to its own crossing frequency, which is what the FB column shows.
2. The first sense finger was in the core, on the follower's side of the gate break. Its loop then closed around the break, held the gate at DC, and the return ratio at the gate stayed below 1 at low frequency.
3. The plan's hold of about 50 uA is too low at both ends. At ss_cold the output pole at 50 uA is under the crossover of a 5 uA tail, and at ff_hot and 1.98 V it is under the pass device's own floor.

**Fix.** The sense finger sits in the pass stage beside the fast device (XMK, 1:490), so both breaks see the keeper. The reference is two IBIAS units in series (0.24 uA), so it does not follow PFOL across corners. The shortfall is copied about 48 times into OVR and 150 times onto VOUT by the clamp's sink, a loop gain of about 15, so the hold sits near 82 uA at tt while the keeper lets go near 95 uA, below the 0.1 mA point of the quiescent row. The diode node carries 5 pF, which puts the keeper's crossing near 0.1 MHz. The fixed tail is 3 uA (`doc/failures/light-load-tail.md`). In the final `signoff run signoff/pandrop.toml` (core extracted) the light-load margin, the worse of both breaks at no load, 10 uA and 50 uA, is 55.3, 48.2 and 51.8 degrees at tt, ss_cold and ff_hot, and the keeper's loop has 94 to 96 degrees.

**Left.** The keeper is slow to take over after a large release, because its diode node sits at VIN while the load is above the keeper's threshold and must fall on the 0.24 uA reference into 5 pF. A fast-mode release from 2 mA to no load in 1 us peaks at 1.427 V at tt, 1.330 V at ss_cold and 1.608 V at ff_hot, and stays above 1.32 V for 5.9 us, 2.0 us and 12.8 us (`signoff sim signoff/pandrop.toml load_step --corner tt,ss_cold,ff_hot -j 3`, listed case, core extracted). The same release to 0.1 mA, the row fast_release_peak, stays below 1.32 V. The output clamp enabled in fast mode held the ff_hot peak to 1.31 V in a scratch schematic run, but it then held VOUT near 1.27 V until the keeper took over, and its trip sits close to the static error at ff_hot, so it was not kept. The event stands in `signoff/pending` (fast_release_no_load).
