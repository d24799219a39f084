# VOUT fell and surged when the gate paths swapped

**Seen.** With the two gate paths in place, MODE edges at 150 uA moved VOUT far from 1.2 V. On MODE falling VOUT dropped to 1.05 V and rang up to 1.37 V for about 1 us. On MODE rising it went from 0.96 V to 1.67 V (`signoff sim signoff/pandrop.toml wake --corner tt --samples 0`, schematic, first cut of the two paths).

**Cause.** There were three separate faults, found in this order from the gate, x and enable waveforms of a scratch MODE-rise deck at tt.

1. Under fast bias the retention follower still ran on its retention current of 2.25 uA. Its gate pole (about 1 MHz on the retention gate) sat below the fast crossover, so the loop rang while the paths swapped.
2. Both path enables moved at the same rate, and the NMOS drain switches cross over at about a third of VIN. For about 0.1 us both followers' drains were open, both gates rose and VOUT fell. Then the incoming follower snapped its gate down within about 20 ns.
3. For the same 150 uA the two paths need x about 0.2 V apart. The retention follower (l = 0.25 um) runs at a larger V_SG than the fast one (l = 0.15 um), and the longer retention pass device needs more V_SG too. Whichever path closes, it starts at the other path's x and its gate lands 0.2 V off.

**Fixes and attempts.**

| Attempt | MODE fall, dip / peak | MODE rise, dip / peak |
|---|---|---|
| first cut | 1.05 V / 1.37 V | 0.96 V / 1.67 V |
| retention follower boosted four times under fast bias (fault 1), fast follower l = 0.22 um | not printed / 1.26 V | 0.96 V / 1.60 V |
| as above, both enables moving over about 0.2 us | not printed / 1.29 V | 1.11 V / 1.31 V |
| as above with the fast follower at l = 0.18 um | not printed / 1.26 V | 1.12 V / 1.40 V |
| as above with the fast follower at l = 0.15 um | not printed / 1.26 V | 1.06 V / 1.59 V |
| l = 0.15 um, both enables slowed to about 0.7 us | not printed / 1.64 V | 0.95 V / 1.72 V |
| l = 0.15 um, enables rise at once and fall over 0.3 us (fault 2) | 0.96 V / 1.27 V | 1.16 V / 1.66 V |
| l = 0.15 um, enables rise over 0.2 us and fall over 0.6 us (as built) | 0.95 V / 1.26 V | 1.13 V / 1.62 V |

All figures are at tt on the schematic. The first six rows come from the wake testbench of the first release, whose MODE edges were at 150 uA and which printed no dip after MODE fell. The seventh comes from a scratch deck with MODE edges at 150 uA. The last row comes from the present wake testbench, worst of its edges at 0.1 mA and 0.2 mA (`signoff sim signoff/pandrop.toml wake --corner tt --samples 0`). The longer fast follower closes fault 3, but it also raises the floor of the fast gate, so on its own it drops out at tt, 1.62 V and 5 mA (87.8 %) and leaves only 7.3 dB of supply rejection at 100 kHz. It waits for the class-AB pull-down, which extends the floor.

**Status.** Faults 1 and 2 are fixed. The retention follower gets a boost segment under fast bias, and the path enables now close the incoming drain before the outgoing one opens. Fault 3 remains with the l = 0.15 um fast follower. The wake testbench prints the dip and peak after every MODE edge at 0.1 mA and 0.2 mA at each corner. No limit of the specification applies to them, because the function rows judge the settled error.
