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
| l = 0.15 um, enables rise over 0.2 us and fall over 0.6 us | 0.95 V / 1.26 V | 1.13 V / 1.62 V |
| as built: as above, fingers of w = 8.45 um from the search, boost only after MODE falls | 1.06 V / 1.28 V | 1.09 V / 1.35 V |

All figures are at tt on the schematic. The first six rows come from the wake testbench of the first release, whose MODE edges were at 150 uA and which printed no dip after MODE fell. The seventh comes from a scratch deck with MODE edges at 150 uA. The last two rows come from the present wake testbench, worst of its edges at 0.1 mA and 0.2 mA, the last from `signoff run signoff/pandrop.toml` on the cells as committed. There the worst dip over the three corners is 0.77 V (ss_cold, MODE falling at 0.2 mA) and the worst peak 1.51 V (ff_hot, MODE rising at 0.2 mA). The longer fast follower closes fault 3, but it also raises the floor of the fast gate, so on its own it drops out at tt, 1.62 V and 5 mA (87.8 %) and leaves only 7.3 dB of supply rejection at 100 kHz. It waits for the class-AB pull-down, which extends the floor.

A fourth fault appeared once the fast floor let ss_cold run the whole wake cycle. At ss_cold, 1.62 V and 200 uA the retention path already holds x at about 0.04 V. The boost of fault 1 raised the retention follower's V_SG by about 45 mV and pushed the path below its floor, so when MODE rose at 200 uA VOUT fell to 0.03 V for the 4.8 us before the fast path took over. After MODE fell it sagged to 0.48 V, and the cycle's settled error reached 6.5 %, against the 4 % of the function row (`signoff sim signoff/pandrop.toml wake --corner ss_cold --samples 0`). Without any boost ss_cold settled within 2.6 %, but the ringing of fault 1 came back, with MODE-fall peaks of 1.35 V at tt and 1.40 V at ff_hot. The boost now comes from a string of six units (about 2.7 times the retention current) and only in the hold after MODE falls. Before MODE rises the retention path carries its load on its own bias. The MODE delay's PMOS is one l = 8 um unit instead of two, which halves the wait before the fast path closes.

| ss_cold, 200 uA | MODE fall, dip | MODE rise, dip | settled error |
|---|---|---|---|
| boost four times, with MODE and after it | 0.48 V | 0.03 V | 6.5 % |
| no boost | 0.78 V | 1.01 V | 2.6 % |
| boost 2.7 times, only after MODE falls (as built) | 0.77 V | 1.01 V | 2.6 % |

**Status.** Faults 1, 2 and 4 are fixed. The retention follower gets a boost segment of about 2.7 times its current in the hold after MODE falls, and the path enables now close the incoming drain before the outgoing one opens. Fault 3 remains with the l = 0.15 um fast follower. The wake testbench prints the dip and peak after every MODE edge at 0.1 mA and 0.2 mA at each corner. No limit of the specification applies to them, because the function rows judge the settled error.
