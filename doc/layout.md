# Core layout

The core (bias bank and error amplifier, `cells/core.spice`) is drawn by `layout/core.py` with gdstk, and `make layout` writes `build/gds/core.gds`. The devices sit in eleven rows of one type each, with the capacitors and the level resistor in a twelfth row at the bottom. Within a row every diffusion island hangs from the row's top, so gate fingers are no longer than their device. Source and drain strips leave the row downwards on li1 and gate contacts leave it upwards, so each row has a channel of met1 tracks below it and another above it. A net found in more than one channel is joined by one met2 trunk near the middle of its pins. The capacitors come up into their channel through via stacks.

![core layout](layout.png)

The picture is drawn from the GDS by `python3 layout/plot.py build/gds/core.gds doc/layout.png`. The cell is 206.5 um x 197.6 um (40,811 um2). The keeper's 5 pF capacitor (50 um a side) widened the capacitor row by about 52 um.

| Row, from the top | Contents |
|---|---|
| P1, N1 | bias bank logic, the MODE delay stacks, segment switches, the load switch, the keeper's enable gate and reference switch |
| N3 | IBIAS mirror |
| N4, N5 | PBIAS and PRET retention strings, the keeper's reference and the slew assist's dead zone |
| P5, P6 | input pair, tail mirror, output clamp tail, slew assist pair, tail boost |
| N6 | mirror load, follower drain switches, clamp mirror, slew assist mirror, tail boost detector |
| P7 | fast and retention followers, clamp pair, X pull-up, the keeper's diode and its copy into OVR |
| P8 | gate floor pair and bias, follower sources, gate pull-ups |
| N7 | gate floor mirror and sinks, and the floor's level clamp at the right end |
| bottom | level resistor, floor feedback capacitor, enable and delay capacitors, keeper capacitor |

## Matching

- The input pair is split into 40 fingers a side (w = 5.87 um, l = 0.48 um) in two rows of two halves. Each half is an ABBA pattern of drain-sharing pairs, the second row mirrors the first, and both ends of every half carry a dummy tied to the common source, so the pair is common-centroid in both directions.
- The NMOS mirror load is four fingers a side (w = 6.92 um, l = 4.65 um) in ABBA order, in two halves with a dummy at each outer end.
- The IBIAS mirror interleaves the diode's ten finger pairs with the PFOL outputs (DDD DPD DPD DDD), with a dummy at each end, and the single PBIAS unit sits in the middle. Each PMOS bias diode (PBIAS, PFOL, PRET) sits between the halves or quarters of its main output, with dummies at the outer ends.
- The output clamp's pair interleaves its 3 and 5 units (w = 10 um) in one island.
- The fast and retention followers sit in n-wells of their own, tied to their sources (GATE_FAST and GATE_RET), and the gate floor's pair sits in a well tied to its common source.

Everything on the gate floor's mirror node (DA) sits at the left end of two adjacent rows above the floor's capacitor, because its wiring capacitance sets the fast margin at 5 mA and ss_cold (`doc/failures/extracted-floor-margin.md`). The level clamp, which shares no net with DA, sits at the far end of N7 so that DA stays short.

## Known weaknesses

- Source and drain strips are li1 only, with no met1 strap. Extraction is capacitance only, so their resistance is not simulated. The worst case is the fast follower, whose 40 fingers of 8.45 um carry about 0.1 mA. A hand estimate at 12.8 Ohm per square gives a drop of about 1 mV, which no run has checked.
- The taps are strips at the ends of each piece of a row, placed so that no diffusion is more than 15 um from one (LU.2, LU.3). There are no full guard rings, and the pair and the mirror load have no ring of their own.
- The level resistor is 24 straight segments of 28.115 um joined by li1, which the schematic also shows.
- Wiring is in met1 and met2 only, and the channels are sized by their nets rather than packed around the devices, so the cell is larger than it needs to be. The upper rows are shorter than the capacitor row, which leaves the right side of the cell empty.
- The keeper's capacitor sits in the bottom row like the others. Over the device rows, where only met1 and met2 run, it would cost no area.
- The wires between the core and the blocks that are not drawn (pass stage, divider, soft-start) are still estimated loads in `cells/pandrop.spice`.
