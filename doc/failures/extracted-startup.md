# Start-up at ss_cold took 3.05 us with the first extracted core

**Seen.** The first full run with the drawn core gave startup_time 3.05 us at ss_cold against the 3 us limit (`signoff run signoff/pandrop.toml`, startup testbench, fast start at 5 mA). `signoff sim signoff/pandrop.toml startup --corner ss_cold --samples 0` gave 2.78 us with `--schematic` and 3.05 us with the core extracted, and peaks of 1.206 V and 1.221 V.

**Cause.** The time to 1 % is set by when VOUT last leaves the band, and at ss_cold the first overshoot left it. READY came 0.08 us later (0.55 us after EN against 0.46 us), because the ramp node carries 56 fF of wiring on top of its 0.51 pF capacitor. The loop then followed the soft-start ramp more slowly and overshot further, because the drawn core adds wiring on FB (55 fF on INN), VREF_SS, the fast gate and the tail node. We found this in copies of those two run folders, rerun in ngspice with READY saved and with the wiring capacitance taken off groups of nets. Every group gave back 0.03 us to 0.09 us, and all of them together gave back the schematic's time.

**Fix.** Three changes, none of them in the loop's compensation:

- The ramp capacitor is 15 um a side instead of 16 um, so that the drawn ramp node has the capacitance it was timed with.
- The soft-start capacitor is 4.8 pF instead of 4 pF (tau 0.42 us). A slower ramp leaves the loop less overshoot, so the peak stays near the 1 % band at ss_cold. In the same copies a faster soft-start made it worse (3.05 us with 70 kOhm).
- The gate Miller capacitor is 1.2 pF (`doc/failures/extracted-floor-margin.md`), which also damps the fast start a little.

In the same copies, a feed-forward capacitor of 0.3 pF across the divider's upper string, sized for the extra 55 fF on FB, gave the same start-up time but cost 0.6 degrees at ss_cold and 5 mA in a copy of the stability run, so it was left at 0.24 pF.

| ss_cold, fast start at 5 mA | Schematic, before | First extraction | Now, extracted |
|---|---|---|---|
| peak | 1.206 V | 1.221 V | 1.204 V |
| time to 1 % | 2.78 us | 3.05 us | 2.88 us |

The first two columns come from the `signoff sim` runs above and the last from `signoff run signoff/pandrop.toml` on the committed cells. The time still depends on whether the first peak stays inside the band, which is why the margin is thin.
