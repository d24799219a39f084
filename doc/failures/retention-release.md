# Retention load release overshoots

**Seen.** In the wake cycle at tt the retention load falls from 200 uA to 1 uA with a 1 us edge and VOUT peaked at 1.42 V (1.39 V at ss_cold, 1.88 V at ff_hot), then took about 10 us to return (`signoff sim signoff/pandrop.toml wake --corner tt`, figure release_peak_v, schematic, before the clamp).

**Cause.** In retention the first stage runs on 0.15 uA and cannot slew X. The gate rises only as far as Cc couples the output rise onto X, so VOUT has to rise by about the change in V_SG of the pass device between the two currents (0.25 V). The excess charge then leaves through the divider and the 1 uA load only.

**Attempts.**

1. Doubling the follower current in retention (2.3 uA to 5 uA, two fingers kept) moved the peak from 1.424 V to 1.420 V and raised the retention quiescent current to 7.5 uA. Not kept.
2. A pull-up on the pass gate alone, driven by a comparator of FB against the reference, switched on and off around the threshold and held VOUT at 1.30 V to 1.31 V in a limit cycle at tt. Not kept.
3. The same pull-up on both the gate and X raised X past its operating point, and once the pull-up let go the slow first stage brought VOUT down to about 1.0 V at 70 us. Limiting the pull-up current kept the peak at 1.27 V but VOUT still fell to 1.04 V afterwards. Not kept: a pull-up that moves the loop's own nodes fights the loop.

**Fix.** An output clamp that leaves the loop's nodes alone. A comparator in the error amplifier (`cells/error_amp.spice`, "output clamp sense") compares FB with the soft-start reference. Its pair is three units on the FB side against two on the reference side, so it steers current only once FB is about n V_T ln 1.5 (14 mV) above the reference, which is near 1.228 V at VOUT. Its 2 uA tail runs in retention only, through a MODE switch. The excess goes into a diode (OVR), and the pass stage copies it 200 times into a sink on VOUT (`cells/pass_stage.spice`, "output clamp sink"), up to 0.4 mA. The figures, each from `signoff sim signoff/pandrop.toml wake --corner C` on the schematic:

| corner | release_peak_v | before the clamp |
|---|---|---|
| tt | 1.286 V | 1.42 V |
| ss_cold | 1.308 V | 1.39 V |
| ff_hot | 1.311 V | 1.88 V |

A 1 uA tail gave 1.31 V at tt and 300 sink copies gave 1.32 V at ss_cold, because the sink gates load OVR; the tail current and the sink count were chosen on these runs. The clamp tail adds 1.9 uA to the retention quiescent current (6.39 uA at tt, limit 8 uA).

**Side effect at ff_hot.** At ff_hot and 1.98 V the pass device leaks about 200 uA with its gate at the top of its range, which the 1 uA load cannot take. Before the clamp VOUT rose to 1.88 V. Now the clamp sinks the leakage and holds VOUT near 1.30 V, so the function and output_retention figures at ff_hot fall from 56 % to about 9 %, still missed. The main loop is saturated there, so the stability bench finds no 0 dB crossing of the return ratio in retention at ff_hot; that row is on the pending list with this reason.

The clamp does not help the opposite step. When the retention load rises from 1 uA to 150 uA in 1 us, VOUT dips to 0.97 V at tt and 0.96 V at ss_cold before the loop catches up (wake figure retention_step_low_v). The specification has no row for load steps in retention, so this is reported and not judged.
