# Core layout

The core (bias bank and error amplifier, `cells/core.spice`) is drawn by `layout/core.py` with gdstk (`make layout` writes `build/gds/core.gds`). The devices sit in fifteen rows of one type each. Every source and drain strip leaves its row downwards on li1, and every gate contact leaves upwards, so each row has a channel of met1 tracks below it and another above it. A net found in more than one channel is joined by one met2 trunk, placed near the middle of its pins. The five MIM capacitors and the level resistor form the bottom row and come up into their channel through via stacks.

![core layout](layout.png)

The picture is drawn from the GDS by `python3 layout/plot.py build/gds/core.gds doc/layout.png`.

## Matching

- The input pair is split into 40 fingers a side (w = 5.87 um, l = 0.48 um) in two rows of two halves. Each half is an ABBA pattern of drain-sharing pairs, the second row mirrors the first, and both ends of every half carry a dummy tied to the common source, so the pair is common-centroid in both directions.
- The NMOS mirror load is four fingers a side (w = 6.92 um, l = 4.65 um) in ABBA order, in two halves with a dummy at each outer end.
- The IBIAS mirror interleaves the diode's ten finger pairs with the outputs (DDD DPD F DPD DDD), with a dummy at each end. Each PMOS bias diode (PBIAS, PFOL, PRET) sits between the two halves of its main output, with dummies at the outer ends.
- The output clamp's pair interleaves its 3 and 5 units (w = 10 um) in one island.
- The fast and retention followers sit in n-wells of their own, tied to their sources (GATE_FAST and GATE_RET), and the gate floor's pair sits in a well tied to its common source.

## Known weaknesses

- Source and drain strips are li1 only, with no met1 strap. Extraction is capacitance only, so their resistance (about 12 Ohm per square) is not simulated. The worst strip is a follower finger at 16 um.
- The taps are strips at the ends of each piece of a row, placed so that no diffusion is more than 15 um from one (LU.2, LU.3). There are no full guard rings, and the pair and the mirror load have no ring of their own.
- The level resistor is 24 straight segments of 28.115 um joined by li1, which the schematic also shows, because Magic does not extract a bent resistor as the kit draws it.
- Wiring is in met1 and met2 only, and the channels are sized by their nets, not packed around the devices, so the cell is larger than it needs to be (157 um x 204 um).
- The three long-channel PMOS mirrors are one row each, so the rows differ in length and the right half of the upper cell is empty.
