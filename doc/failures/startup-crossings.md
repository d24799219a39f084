# Start-up took 3.35 us at ss with 1.98 V and 85 C

**Seen.** The startup testbench ran only at tt, ss_cold and ff_hot, so the slow passives were never run hot or at 1.98 V. Run at both supply ends and both temperature ends of every corner (`signoff sim signoff/pandrop.toml startup --corner tt,ss_cold,ff_hot --at temp=0,85 --at vdd=1.62,1.98`, core extracted), the fast start at 5 mA missed 3 us at three crossings of ss:

| ss, res and cap high | Start-up time | READY after EN | VREF_SS at 99 % after EN |
|---|---|---|---|
| 1.62 V, 0 C (ss_cold) | 2.80 us | 0.56 us | 2.94 us |
| 1.62 V, 85 C | 3.26 us | 0.50 us | 3.25 us |
| 1.98 V, 0 C | 3.24 us | 0.56 us | 3.21 us |
| 1.98 V, 85 C | 3.35 us | 0.51 us | 3.30 us |

The project rows startup_time_range and startup_peak_range now hold every corner at those four crossings.

**Cause.** VOUT follows VREF_SS into its 1 % band, so the time is READY's delay plus about 4.6 time constants of the soft-start (88 kOhm into 4.8 pF). The high passives, 85 C and the pair's gate at 1.98 V stretch the ramp to 2.65 us to 2.80 us after READY. ss_cold looked better for another reason. There the gate floor holds the start back: when the fast path is enabled, the gate falls from VIN to the follower's floor, and the 1 pF from the gate to LEVEL kicks LEVEL to about -0.6 V. The floor stays off until LEVEL has climbed back above X, so VOUT sits near 0 V until about 1.9 us after EN, then overshoots to 1.218 V and enters the band from above while the ramp is still short of 99 %.

**Attempts.** Each was run on copies of the run folders above, with the soft-start swapped and only the 5 mA start kept (ngspice outside signoff, core extracted), at the 13 supply and temperature points of the three corners:

| Soft-start | Gate floor | Worst time | ss, 1.62 V, 0 C | Why not kept |
|---|---|---|---|---|
| 70 kOhm, 4.8 pF | as it was | 2.91 us | 2.91 us, peak 1.238 V | ss_cold overshoots the band, 0.09 us of margin |
| 88 kOhm, 3.8 pF | as it was | 2.93 us | 2.93 us, peak 1.240 V | the same |
| 88 kOhm, 4.2 pF | as it was | 3.04 us (ss, 1.98 V, 85 C) | 2.87 us | misses |
| 35 kOhm, 1.6 pF, then 53 kOhm, 3.2 pF | as it was | 2.96 us | 2.96 us, peak 1.245 V | the S-shaped ramp overshoots more |
| 88 kOhm, 4.8 pF | level clamp | 3.35 us | 3.15 us, peak 1.189 V | the ramp alone misses |
| 53 kOhm, 4.8 pF | level clamp | 2.24 us | 2.20 us, peak 1.232 V | overshoots at 1.62 V and 0 C at every corner (1.243 V at ff) |
| 70 kOhm, 4.4 pF | level clamp | 2.62 us | 2.05 us, peak 1.204 V | enters the band from above at 1.62 V and 0 C |
| 70 kOhm, 4.8 pF | level clamp | 2.79 us | 2.51 us, peak 1.189 V | kept |

A faster ramp alone trades the three slow crossings for ss_cold, where the loop is still waiting for the floor when the ramp ends. With the floor fixed, ss_cold follows the ramp and peaks within 0.3 % of its final value.

**Fix.**

- The soft-start has four 17.5 kOhm units instead of five (70 kOhm into 4.8 pF, 0.34 us).
- A level clamp (`XLC` in `gate_floor`, `cells/error_amp.spice`), a copy of the dead-zone diode with its source on LEVEL, sources about 15 uA while LEVEL is 0.3 V below VSS and at most 2 nA at the level's own 0.2 V. LEVEL is still kicked to -0.48 V, but it is back near 0 V within about 0.1 us (the scratch copy of the ss, 1.62 V, 0 C run with LEVEL probed), so the floor acts as soon as the fast path is enabled. It sits at the end of the floor's NMOS row, away from DA: next to the DA diode it cost 0.5 degrees at ss_cold and 5 mA (47.4 against 47.9, `signoff run signoff/core.toml`), at the end 0.1 degrees.
- The floor's own loop now turns back just short of -180 degrees near 1 GHz at ff_hot, where the core's block testbench stopped with no gain margin to print. Its gain margin is now the attenuation where the phase comes closest to -180 degrees when it never reaches it (`measure.closest_gain_margin`), a lower bound.

The figures of the committed cells are in the README's results table.
