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
| pret_diode_fast_na |  | 209.6 | 209.1 | 207.6 | 210.7 |
| tail_fast_ua |  | 10.1 | 9.95 | 9.759 | 10.25 |
| follower_fast_ua |  | 90.4 | 89 | 87.31 | 91.72 |
| retention_follower_fast_ua |  | 9.442 | 9.366 | 9.247 | 9.545 |
| supply_fast_ua |  | 3.235 | 3.209 | 3.161 | 3.269 |
| pbias_fast_v |  | 0.848 | 0.6486 | 0.4897 | 1.007 |
| pfol_fast_v |  | 0.7919 | 0.584 | 0.4341 | 0.942 |
| pret_fast_v |  | 0.9445 | 0.765 | 0.585 | 1.124 |
| ibias_v |  | 0.6614 | 0.5775 | 0.6614 | 0.5775 |
| pbias_fast_margin_mv | at least 0 | 744.5 | 517 | 388.6 | 870 |
| pfol_fast_margin_mv | at least 0 | 679.9 | 442.1 | 325.4 | 794 |
| pret_fast_margin_mv | at least 0 | 811.1 | 598.3 | 453.1 | 954.3 |
| pret_boost_margin_mv | at least 0 | 833.3 | 624.9 | 475.2 | 979.6 |
| pbias_diode_retention_na |  | 15.04 | 15.14 | 15.02 | 15.16 |
| pfol_diode_retention_na |  | 3.029e-17 | 3.475e-12 | 3.755e-17 | 2.904e-12 |
| pret_diode_retention_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_retention_ua |  | 0.1514 | 0.1516 | 0.1492 | 0.1538 |
| follower_retention_ua | at most 0.08 | 4.86e-05 | 6.391e-05 | 3.24e-05 | 8.011e-05 |
| retention_follower_retention_ua |  | 2.344 | 2.336 | 2.304 | 2.374 |
| supply_retention_na |  | 66.99 | 67.23 | 66.7 | 67.47 |
| pbias_retention_v |  | 1.085 | 0.9331 | 0.7248 | 1.293 |
| pfol_retention_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_retention_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| pbias_retention_margin_mv | at least 0 | 919.2 | 722 | 561.3 | 1070 |
| pret_retention_margin_mv | at least 0 | 886.3 | 690.7 | 527.8 | 1046 |
| pbias_leak_na | at most 1.504 (a tenth of pbias_diode_retention_na) | 7.236e-06 | 0.004664 | 6.694e-06 | 0.004986 |
| pret_leak_na | at most 5.189 (a tenth of pret_diode_retention_na) | 7.136e-06 | 0.004593 | 6.593e-06 | 0.004919 |
| pbias_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pfol_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pret_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| tail_off_na |  | 0.0108 | 0.0142 | 0.0072 | 0.0178 |
| follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| retention_follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| supply_off_na |  | 0.1015 | 0.1117 | 0.07734 | 0.1295 |
| pbias_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pfol_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pbias_enable_settle_us |  | 0.1778 | 0.1732 | 0.1848 | 0.1707 |
| pfol_enable_settle_us |  | 0.2481 | 0.2377 | 0.2561 | 0.2323 |
| pret_enable_settle_us |  | 1.726 | 1.558 | 1.758 | 1.537 |
| pbias_to_retention_settle_us |  | 8.701 | 9.963 | 8.902 | 9.893 |
| pret_to_retention_settle_us |  | 3.201 | 3.517 | 3.394 | 3.46 |
| pbias_to_fast_settle_us |  | 0.08999 | 0.1122 | 0.07504 | 0.1157 |
| pfol_to_fast_settle_us |  | 0.2667 | 0.2589 | 0.2748 | 0.2544 |
| pret_to_fast_settle_us |  | 0.6018 | 0.6921 | 0.6169 | 0.6797 |
| ready_us | at most 1 | 0.4933 | 0.3388 | 0.3965 | 0.4383 |
| fast_on_before_ready_v | at most 0.1 | 1.533e-06 | 3.786e-07 | 4.392e-07 | 5.657e-07 |
| ret_on_before_ready_v | at most 0.1 | 6.627e-05 | 3.215e-05 | 6.542e-05 | 4.839e-05 |
| ready_after_ibias_us | at least 0 | 0.5423 | 0.391 | 0.4441 | 0.4881 |
| fast_on_before_late_ready_v | at most 0.1 | 1.469e-06 | 8.291e-07 | 1.944e-05 | 5.031e-06 |
| fast_off_us |  | 0.7118 | 0.762 | 0.762 | 0.7452 |
| ret_on_us |  | 0.7214 | 0.8242 | 1.055 | 0.6454 |
| pbias_drop_us | at most 5 | 1.411 | 1.504 | 1.595 | 1.458 |
| pbias_hold_us | at least 0.35 | 0.6897 | 0.6797 | 0.5399 | 0.7126 |
| pret_boost_held | at least 0.9 | 1 | 1 | 1 | 1 |
| fast_on_delay_us | at most 5 | 2.424 | 2.859 | 3.86 | 2.093 |
| fast_on_wait_us | at least 0 | 1.895 | 2.297 | 3.177 | 1.613 |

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
| tail_fast_ua |  | 9.805 | 9.603 | 6.855 | 10.05 |
| x_fast_v |  | 0.6649 | 0.5854 | 0.6459 | 0.5872 |
| cs_fast_v |  | 1.637 | 1.398 | 1.552 | 1.468 |
| gain_fast_10hz_db |  | 39.01 | 37.44 | 38.34 | 37.59 |
| gain_fast_1khz_db | at least 40 | 39.01 (missed) | 37.44 (missed) | 38.34 (missed) | 37.59 (missed) |
| follower_fast_ua |  | 89.13 | 89.05 | 85 | 91.75 |
| ready_fast_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |
| tail_retention_ua |  | 0.148 | 0.1492 | 0.1447 | 0.1517 |
| x_retention_v |  | 0.485 | 0.3596 | 0.4842 | 0.3604 |
| cs_retention_v |  | 1.47 | 1.225 | 1.403 | 1.292 |
| gain_retention_10hz_db |  | 37.4 | 36.84 | 37.38 | 36.95 |
| gain_retention_1khz_db |  | 34.95 | 34.39 | 34.92 | 34.54 |
| follower_retention_ua |  | 2.32 | 2.342 | 2.271 | 2.379 |
| ready_retention_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |

### regulation

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| fast_error_pct | at most 4 | 0.7895 | 0.7698 | 2.788 | 2.285 |
| fast_clamp_ua |  | 6.224e-07 | 0.008557 | 5.381e-07 | 0.0145 |
| fast_light_vout_v |  | 1.197 | 1.209 | 1.186 | 1.227 |
| fast_light_x_v |  | 0.5277 | 0.9238 | 0.1529 | 1.38 |
| fast_light_cs_v |  | 1.637 | 1.402 | 1.55 | 1.479 |
| fast_light_gate_fast_v |  | 1.228 | 1.169 | 0.8537 | 1.554 |
| fast_light_gate_ret_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| fast_light_x_minus_diode_v |  | -0.1387 | 0.3378 | -0.4973 | 0.793 |
| fast_heavy_vout_v |  | 1.191 | 1.198 | 1.167 | 1.21 |
| fast_heavy_x_v |  | 0.2783 | 0.5713 | 0.08025 | 1.027 |
| fast_heavy_cs_v |  | 1.665 | 1.434 | 1.568 | 1.508 |
| fast_heavy_gate_fast_v |  | 0.9975 | 0.8727 | 0.6247 | 1.258 |
| fast_heavy_gate_ret_v |  | 1.979 | 1.619 | 1.619 | 1.979 |
| fast_heavy_x_minus_diode_v |  | -0.4348 | -0.07435 | -0.6051 | 0.384 |
| retention_error_pct | at most 4 | 0.3741 | 1.043 | 1.493 | 2.115 |
| retention_clamp_ua |  | 2.115e-06 | 0.02165 | 1.569e-06 | 0.02975 |
| retention_light_vout_v |  | 1.204 | 1.213 | 1.194 | 1.225 |
| retention_light_x_v |  | 0.6531 | 0.8014 | 0.2672 | 1.184 |
| retention_light_cs_v |  | 1.471 | 1.229 | 1.402 | 1.3 |
| retention_light_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_light_gate_ret_v |  | 1.363 | 1.259 | 0.9868 | 1.635 |
| retention_light_x_minus_diode_v |  | 0.1689 | 0.4437 | -0.2177 | 0.8271 |
| retention_heavy_vout_v |  | 1.199 | 1.206 | 1.182 | 1.217 |
| retention_heavy_x_v |  | 0.4416 | 0.5719 | 0.05765 | 0.9503 |
| retention_heavy_cs_v |  | 1.47 | 1.227 | 1.399 | 1.297 |
| retention_heavy_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_heavy_gate_ret_v |  | 1.157 | 1.035 | 0.7837 | 1.406 |
| retention_heavy_x_minus_diode_v |  | -0.04338 | 0.2133 | -0.4294 | 0.5923 |
| retention_step_up_ring_pct |  | 0.0008445 | 6.226e-05 | 0.0001633 | 0.0005454 |
| retention_step_up_excursion_mv |  | 68.6 | 78.09 | 70.19 | 78.39 |
| retention_step_down_ring_pct |  | 9.01 | 7.33 | 8.49 | 7.119 |
| retention_step_down_excursion_mv |  | 55 | 53.9 | 60.55 | 44.07 |

## Misses and failures

- core gain_fast_1khz_db at ss_cold_1v98 is 39.01, against at least 40.
- core gain_fast_1khz_db at ff_hot_1v62 is 37.44, against at least 40.
- core gain_fast_1khz_db at ss_cold_low_rc is 38.34, against at least 40.
- core gain_fast_1khz_db at ff_hot_high_rc is 37.59, against at least 40.
