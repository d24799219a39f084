# Crossings run

The locked corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, where one of those pairings is broken. Each crossing starts from a locked corner and changes either VIN or the passives, nothing else. At each crossing we run every block's own testbench (`benches/blocks/BLOCK_tb.sp`) once, and the regulation bench (`benches/regulation.sp` with `benches/regulation_post.py`) at the crossing's VIN only.

These files are written by the command and are not edited by hand:

    make crossings

It runs outside CI and outside signoff, with the model header from `pandrop/kit.py`, at most two ngspice processes at once, one run folder for each run under `build/crossings/`. It exits with status 1 when a figure misses its limit or a run fails, after writing both files.

## Crossings

| Crossing | Process | VIN | Temperature | Res and cap | Starts from | Changed |
|---|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | 0 C | high | ss_cold | VIN |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | ff_hot | VIN |
| ss_cold_low_rc | ss | 1.62 V | 0 C | low | ss_cold | res and cap |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high | ff_hot | res and cap |

## Testbenches

| Block | What it gives |
|---|---|
| bias_bank | PBIAS, PFOL and PRET diode currents, load currents and margins in each mode and in power-down, the PRET boost and the handover timing after each MODE edge, and the time from EN to READY, with a second bank whose IBIAS arrives 2 us after EN, over an 80 us transient |
| divider | FB over VOUT at 1 kHz, 1 MHz and 5 MHz with the INN gate as its load |
| soft_start | time from EN (1 kOhm, 10 ns edge) to 63 % and 99 % of VREF at VREF_SS, and VREF_SS while EN is low; a fixed 0.25 pF MIM stands in for the INP gates (0.20 pF for the pair, 0.05 pF for the clamp comparator, 20 fF of wire, at tt) |
| pass_stage | gate voltage for 5 mA on the fast device and for 200 uA on the retention device, each swept with the other gate at VIN (VOUT at 1.2 V, SENSE held at 1.2 V), leakage with both gates at VIN and the retention device's own, and the clamp sink's current with OVR at 0.7 V |
| core | the core open loop in each mode with INN on INP (0.6 V), X loaded by 2.5 pF and both gates by 5 pF: tail current, X and the common source at balance, gain X/INN at 10 Hz and 1 kHz, and the active follower's source current |
| regulation | worst output error in each mode over its load range, with the gate-range diagnostics, at the crossing's VIN |

The regulation bench at the two VIN crossings repeats runs that the specification's rows already make at the locked corners, whose line range covers both ends of VIN. The passives crossings are new to it.

## Figures

Each figure's unit is the last part of its name. A limit is given where one applies at every locked corner: a block limit of `benches/blocks/run_block.py`, or for the regulation bench the specification's single-run rows. A value that misses its limit is marked (missed), and a crossing whose run failed reads failed.

### bias_bank

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| pbias_diode_fast_ua |  | 1.011 | 1.003 | 0.9875 | 1.022 |
| pfol_diode_fast_ua |  | 2.014 | 1.997 | 1.966 | 2.036 |
| pret_diode_fast_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_fast_ua |  | 10.1 | 9.95 | 9.759 | 10.25 |
| follower_fast_ua |  | 90.4 | 89 | 87.31 | 91.72 |
| retention_follower_fast_ua |  | 2.344 | 2.336 | 2.304 | 2.374 |
| supply_fast_ua |  | 3.077 | 3.052 | 3.005 | 3.11 |
| pbias_fast_v |  | 0.848 | 0.6486 | 0.4897 | 1.007 |
| pfol_fast_v |  | 0.7919 | 0.584 | 0.4341 | 0.942 |
| pret_fast_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| ibias_v |  | 0.6614 | 0.5775 | 0.6614 | 0.5775 |
| pbias_fast_margin_mv | at least 0 | 744.5 | 517 | 388.6 | 870 |
| pfol_fast_margin_mv | at least 0 | 679.9 | 442.1 | 325.4 | 794 |
| pret_fast_margin_mv | at least 0 | 886.3 | 690.7 | 527.8 | 1046 |
| pbias_diode_retention_na |  | 15.04 | 15.14 | 15.02 | 15.16 |
| pfol_diode_retention_na |  | 3.023e-17 | 3.475e-12 | 3.747e-17 | 2.904e-12 |
| pret_diode_retention_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_retention_ua |  | 0.1514 | 0.1516 | 0.1492 | 0.1538 |
| follower_retention_ua | at most 0.08 | 4.86e-05 | 6.391e-05 | 3.24e-05 | 8.011e-05 |
| retention_follower_retention_ua |  | 2.344 | 2.336 | 2.304 | 2.374 |
| supply_retention_na |  | 67 | 67.23 | 66.7 | 67.47 |
| pbias_retention_v |  | 1.085 | 0.9331 | 0.7248 | 1.293 |
| pfol_retention_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_retention_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| pbias_retention_margin_mv | at least 0 | 919.2 | 722 | 561.3 | 1070 |
| pret_retention_margin_mv | at least 0 | 886.3 | 690.7 | 527.8 | 1046 |
| pbias_leak_na | at most 1.504 (a tenth of pbias_diode_retention_na) | 7.236e-06 | 0.004664 | 6.694e-06 | 0.004986 |
| pret_leak_na | at most 5.189 (a tenth of pret_diode_retention_na) | 7.136e-06 | 0.004593 | 6.593e-06 | 0.004918 |
| pbias_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pfol_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pret_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.959e-12 |
| tail_off_na |  | 0.0108 | 0.0142 | 0.0072 | 0.0178 |
| follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| retention_follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| supply_off_na |  | 0.1002 | 0.1109 | 0.07213 | 0.1289 |
| pbias_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pfol_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pbias_enable_settle_us |  | 0.1786 | 0.1741 | 0.1856 | 0.1717 |
| pfol_enable_settle_us |  | 0.2488 | 0.2384 | 0.2568 | 0.2331 |
| pret_enable_settle_us |  | 6.323 | 5.403 | 6.371 | 5.377 |
| pbias_to_retention_settle_us |  | 8.699 | 9.964 | 8.901 | 9.893 |
| pret_to_retention_settle_us |  | 3.356 | 3.807 | 3.365 | 3.889 |
| pbias_to_fast_settle_us |  | 0.09432 | 0.1148 | 0.07449 | 0.1142 |
| pfol_to_fast_settle_us |  | 0.2661 | 0.2605 | 0.274 | 0.2531 |
| pret_to_fast_settle_us |  | 0.6958 | 0.6566 | 0.7266 | 0.6412 |
| ready_us | at most 1 | 0.4939 | 0.3394 | 0.397 | 0.4391 |
| fast_on_before_ready_v | at most 0.1 | 1.633e-06 | 3.757e-07 | 4.462e-07 | 5.704e-07 |
| ret_on_before_ready_v | at most 0.1 | 6.018e-05 | 3.225e-05 | 5.978e-05 | 5.083e-05 |
| ready_after_ibias_us | at least 0 | 0.5494 | 0.3956 | 0.4471 | 0.4922 |
| fast_on_before_late_ready_v | at most 0.1 | 4.141e-06 | 4.298e-06 | 4.392e-07 | 1.101e-06 |
| fast_off_us |  | 0.712 | 0.762 | 0.7623 | 0.7451 |
| ret_on_us |  | 0.7213 | 0.8242 | 1.056 | 0.6454 |
| pbias_drop_us | at most 5 | 1.412 | 1.505 | 1.596 | 1.458 |
| pbias_hold_us | at least 0.35 | 0.6907 | 0.6812 | 0.5406 | 0.7125 |
| pret_boost_held | at least 2 | 2.478 | 2.484 | 2.488 | 2.483 |
| fast_on_delay_us | at most 5 | 1.387 | 1.616 | 2.216 | 1.185 |
| fast_on_wait_us | at least 0 | 0.8588 | 1.052 | 1.534 | 0.7072 |

### divider

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| ratio_1khz | 0.49 to 0.51 | 0.5 | 0.5 | 0.5 | 0.5 |
| gain_1mhz |  | 1.024 | 0.955 | 0.9892 | 0.9739 |
| gain_5mhz |  | 1.097 | 0.7782 | 0.9272 | 0.9211 |
| phase_1mhz_deg | -10 to 10 | 2.576 | -6.264 | -1.762 | -2.301 |
| phase_5mhz_deg | -10 to 10 | 2.281 | -6.8 | -2.371 | -1.182 |

### soft_start

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| ramp_63_us |  | 0.4667 | 0.2979 | 0.2759 | 0.5038 |
| ramp_99_us | at most 3 | 2.161 | 1.384 | 1.283 | 2.332 |
| reset_mv |  | 4.746 | 6.936 | 7.769 | 4.36 |

### pass_stage

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| gate_for_5ma_v |  | 0.9996 | 0.8757 | 0.6256 | 1.262 |
| leakage_ua | at most 3 | 0.0005855 | 0.03949 | 0.0003154 | 0.06713 |
| retention_gate_for_200ua_v |  | 1.162 | 1.042 | 0.788 | 1.413 |
| retention_leakage_ua |  | 1.178e-08 | 0.0006457 | 9.083e-09 | 0.000775 |
| clamp_at_0v7_ua |  | 235.3 | 1669 | 235.3 | 1669 |

### core

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| tail_fast_ua |  | 9.829 | 9.668 | 8.082 | 10.07 |
| x_fast_v |  | 0.6381 | 0.5609 | 0.6283 | 0.5623 |
| cs_fast_v |  | 1.605 | 1.361 | 1.527 | 1.431 |
| gain_fast_10hz_db |  | 39.62 | 38.39 | 39.3 | 38.48 |
| gain_fast_1khz_db | at least 40 | 39.62 (missed) | 38.38 (missed) | 39.3 (missed) | 38.47 (missed) |
| follower_fast_ua |  | 83.17 | 83.07 | 79.18 | 85.6 |
| ready_fast_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |
| tail_retention_ua |  | 0.1481 | 0.1495 | 0.145 | 0.1518 |
| x_retention_v |  | 0.4608 | 0.3379 | 0.46 | 0.3386 |
| cs_retention_v |  | 1.445 | 1.198 | 1.379 | 1.264 |
| gain_retention_10hz_db |  | 39.25 | 38.38 | 39.22 | 38.49 |
| gain_retention_1khz_db |  | 36.67 | 35.78 | 36.59 | 35.94 |
| follower_retention_ua |  | 2.581 | 2.606 | 2.529 | 2.646 |
| ready_retention_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |

### regulation

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| fast_error_pct | at most 4 | 0.6747 | 0.6703 | 1.125 | 2.064 |
| fast_clamp_ua |  | 6.242e-07 | 0.008367 | 5.612e-07 | 0.01253 |
| fast_light_vout_v |  | 1.197 | 1.208 | 1.189 | 1.225 |
| fast_light_x_v |  | 0.496 | 0.8826 | 0.1716 | 1.339 |
| fast_light_cs_v |  | 1.605 | 1.365 | 1.525 | 1.441 |
| fast_light_gate_fast_v |  | 1.228 | 1.169 | 0.8535 | 1.554 |
| fast_light_gate_ret_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| fast_light_x_minus_diode_v |  | -0.1434 | 0.3206 | -0.4595 | 0.7762 |
| fast_heavy_vout_v |  | 1.192 | 1.198 | 1.187 | 1.209 |
| fast_heavy_x_v |  | 0.2758 | 0.53 | 0.1403 | 0.986 |
| fast_heavy_cs_v |  | 1.633 | 1.397 | 1.549 | 1.47 |
| fast_heavy_gate_fast_v |  | 0.9975 | 0.8727 | 0.6238 | 1.258 |
| fast_heavy_gate_ret_v |  | 1.979 | 1.619 | 1.619 | 1.979 |
| fast_heavy_x_minus_diode_v |  | -0.4091 | -0.09173 | -0.5265 | 0.3675 |
| retention_error_pct | at most 4 | 0.376 | 0.9836 | 0.9441 | 2.264 |
| retention_clamp_ua |  | 2.116e-06 | 0.02135 | 1.638e-06 | 0.03138 |
| retention_light_vout_v |  | 1.205 | 1.212 | 1.196 | 1.227 |
| retention_light_x_v |  | 0.6673 | 0.817 | 0.2816 | 1.199 |
| retention_light_cs_v |  | 1.447 | 1.202 | 1.378 | 1.274 |
| retention_light_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_light_gate_ret_v |  | 1.363 | 1.259 | 0.9867 | 1.635 |
| retention_light_x_minus_diode_v |  | 0.2072 | 0.4805 | -0.1787 | 0.8631 |
| retention_heavy_vout_v |  | 1.2 | 1.206 | 1.189 | 1.216 |
| retention_heavy_x_v |  | 0.456 | 0.5876 | 0.07204 | 0.9658 |
| retention_heavy_cs_v |  | 1.445 | 1.2 | 1.376 | 1.269 |
| retention_heavy_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_heavy_gate_ret_v |  | 1.157 | 1.035 | 0.7833 | 1.406 |
| retention_heavy_x_minus_diode_v |  | -0.004618 | 0.2505 | -0.3894 | 0.6288 |
| retention_step_up_ring_pct |  | 0.0118 | 0.002298 | 0.002471 | 0.01334 |
| retention_step_up_excursion_mv |  | 64.36 | 72.7 | 64.17 | 75.22 |
| retention_step_down_ring_pct |  | 4.372 | 3.597 | 3.389 | 1.51 |
| retention_step_down_excursion_mv |  | 53.43 | 52.77 | 56.66 | 44.41 |

## Misses and failures

- core gain_fast_1khz_db at ss_cold_1v98 is 39.62, against at least 40.
- core gain_fast_1khz_db at ff_hot_1v62 is 38.38, against at least 40.
- core gain_fast_1khz_db at ss_cold_low_rc is 39.3, against at least 40.
- core gain_fast_1khz_db at ff_hot_high_rc is 38.47, against at least 40.
