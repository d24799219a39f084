# The fast margin at 5 mA fell to 31 deg on the first extracted core

**Seen.** With the first drawn core in place of the schematic, the stability testbench at ss_cold gave 31.2 deg at 5 mA in fast mode and 43.4 deg at 2 mA, where the schematic gives 47.9 deg and 55.5 deg (`signoff run signoff/core.toml`, row phase_margin_extracted, and `signoff sim signoff/pandrop.toml stability --corner ss_cold --samples 0`). The other corners and the retention cases moved by a degree or less.

**Cause.** At ss_cold and 5 mA the gate floor holds the fast gate, and the pole of its 1:37 mirror sits close to the inner loop's crossing. The mirror node DA had 34 fF of wiring, because its five devices were spread over four rows (the floor pair's drain in the follower row, the dead-zone pair and the off switch in the logic rows, the diode and the sinks two rows lower). The sinks' gate fingers were also drawn 5 um tall, because the tallest device of their row set its height. We found the node by taking the wiring capacitance off one net at a time in copies of the extracted netlist. Only DA moved the margin much (34 fF off gave back 16 deg); LEVEL gave 1.3 deg, and the gate, x and the follower drain less than half a degree each.

**Fix.** Everything on DA now sits at the left end of two adjacent rows, with the floor pair over its mirror, and the sinks' row holds nothing taller than 1 um, so their gate fingers are short. The level resistor and the floor's feedback capacitor moved to the left of the capacitor row, under the floor, and the capacitor's bottom plate is now on the gate, which is driven hard, so LEVEL no longer carries the plate's capacitance to the substrate (`cells/error_amp.spice` shows the same orientation). That left 8.7 fF on DA and 45.3 deg. The rest came back from the gate Miller capacitor in the pass stage, now 1.2 pF instead of 1 pF, which costs 0.4 deg at 0.1 mA.

| ss_cold, fast mode | Schematic, before | First extraction | DA shortened | With 1.2 pF, extracted |
|---|---|---|---|---|
| wiring on DA | none | 34 fF | 8.7 fF | 8.6 fF |
| margin at 0.1 mA | 46.8 deg | 47.3 deg | 46.8 deg | 46.3 deg |
| margin at 2 mA | 55.5 deg | 43.4 deg | 53.6 deg | 54.9 deg |
| margin at 5 mA | 47.9 deg | 31.2 deg | 45.3 deg | 48.2 deg |

The columns come from `signoff sim signoff/pandrop.toml stability --corner ss_cold --samples 0` with the core extracted, and the last from `signoff run signoff/pandrop.toml` on the committed cells.
