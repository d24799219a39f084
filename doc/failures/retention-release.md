# Retention load release overshoots

**Seen.** In the wake cycle at tt the retention load falls from 200 uA to 1 uA with a 1 us edge and VOUT peaks at 1.42 V, then takes about 10 us to return (`signoff sim signoff/pandrop.toml wake --corner tt`, figure release_peak_v, schematic).

**Cause.** In retention the first stage runs on 0.15 uA and cannot slew X. The gate rises only as far as Cc couples the output rise onto X, so VOUT has to rise by about the change in V_SG of the pass device between the two currents (0.25 V). The excess charge then leaves through the divider and the 1 uA load only.

**Attempt.** Doubling the follower current in retention (2.3 uA to 5 uA, two fingers kept) moved the peak from 1.424 V to 1.420 V and raised the retention quiescent current to 7.5 uA, so it was not kept.

**Status.** Open, held by the project goal wake.release_peak_v of 1.32 V and listed in `signoff/pending`. An output clamp or a gate pull-up that acts on overshoot is needed.

The opposite step behaves the same way. When the retention load rises from 1 uA to 150 uA in 1 us, VOUT dips to about 0.98 V before the loop catches up (wake figure retention_step_low_v). The specification has no row for load steps in retention, so this is reported and not judged.
