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
| pbias_diode_fast_ua |  | 0.5072 | 0.5032 | 0.4955 | 0.5126 |
| pfol_diode_fast_ua |  | 2.014 | 1.997 | 1.966 | 2.036 |
| pret_diode_fast_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_fast_ua |  | 5.071 | 5 | 4.901 | 5.149 |
| follower_fast_ua |  | 90.4 | 89 | 87.31 | 91.72 |
| retention_follower_fast_ua |  | 2.344 | 2.336 | 2.304 | 2.374 |
| supply_fast_ua |  | 2.573 | 2.553 | 2.513 | 2.601 |
| pbias_fast_v |  | 0.8938 | 0.7032 | 0.5353 | 1.062 |
| pfol_fast_v |  | 0.7919 | 0.584 | 0.4341 | 0.942 |
| pret_fast_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| ibias_v |  | 0.6614 | 0.5775 | 0.6614 | 0.5775 |
| pbias_fast_margin_mv | at least 0 | 795.5 | 577.9 | 438.7 | 931.6 |
| pfol_fast_margin_mv | at least 0 | 679.9 | 442.1 | 325.4 | 794 |
| pret_fast_margin_mv | at least 0 | 886.3 | 690.7 | 527.8 | 1046 |
| pbias_diode_retention_na |  | 24.55 | 24.66 | 24.48 | 24.71 |
| pfol_diode_retention_na |  | 3.024e-17 | 3.475e-12 | 3.755e-17 | 2.904e-12 |
| pret_diode_retention_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_retention_ua |  | 0.2468 | 0.2467 | 0.243 | 0.2503 |
| follower_retention_ua | at most 0.08 | 4.86e-05 | 6.391e-05 | 3.24e-05 | 8.011e-05 |
| retention_follower_retention_ua |  | 2.344 | 2.336 | 2.304 | 2.374 |
| supply_retention_na |  | 76.5 | 76.75 | 76.16 | 77.02 |
| pbias_retention_v |  | 1.058 | 0.9035 | 0.6986 | 1.263 |
| pfol_retention_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_retention_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| pbias_retention_margin_mv | at least 0 | 906.2 | 710.1 | 548.2 | 1060 |
| pret_retention_margin_mv | at least 0 | 886.3 | 690.7 | 527.8 | 1046 |
| pbias_leak_na | at most 2.455 (a tenth of pbias_diode_retention_na) | 7.196e-06 | 0.004637 | 6.654e-06 | 0.00496 |
| pret_leak_na | at most 5.189 (a tenth of pret_diode_retention_na) | 7.136e-06 | 0.004593 | 6.593e-06 | 0.004918 |
| pbias_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pfol_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.96e-12 |
| pret_diode_off_na |  | 1.152e-17 | 2.39e-12 | 1.381e-17 | 1.959e-12 |
| tail_off_na |  | 0.0108 | 0.0142 | 0.0072 | 0.0178 |
| follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| retention_follower_off_na |  | 0.0486 | 0.06391 | 0.0324 | 0.08011 |
| supply_off_na |  | 0.1025 | 0.1132 | 0.07488 | 0.1318 |
| pbias_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pfol_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pret_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pbias_enable_settle_us |  | 1.301 | 0.9104 | 0.9541 | 1.26 |
| pfol_enable_settle_us |  | 0.2487 | 0.2384 | 0.2559 | 0.234 |
| pret_enable_settle_us |  | 6.323 | 5.403 | 6.372 | 5.377 |
| pbias_to_retention_settle_us |  | 4.322 | 4.867 | 4.516 | 4.803 |
| pret_to_retention_settle_us |  | 3.325 | 3.773 | 3.331 | 3.857 |
| pbias_to_fast_settle_us |  | 0.1153 | 0.131 | 0.1178 | 0.1263 |
| pfol_to_fast_settle_us |  | 0.2675 | 0.262 | 0.2757 | 0.2544 |
| pret_to_fast_settle_us |  | 0.6775 | 0.6303 | 0.7085 | 0.611 |
| ready_us | at most 1 | 0.5389 | 0.389 | 0.4568 | 0.4684 |
| fast_on_before_ready_v | at most 0.1 | 2.845e-05 | 3.76e-07 | 4.393e-07 | 4.221e-07 |
| ret_on_before_ready_v | at most 0.1 | 2.281e-05 | 6.676e-05 | 3.026e-05 | 2.956e-05 |
| ready_after_ibias_us | at least 0 | 0.5274 | 0.3864 | 0.4424 | 0.4711 |
| fast_on_before_late_ready_v | at most 0.1 | 1.52e-06 | 1.002e-06 | 4.393e-07 | 3.151e-06 |
| fast_off_us |  | 0.7119 | 0.762 | 0.7622 | 0.7448 |
| ret_on_us |  | 0.7214 | 0.8242 | 1.055 | 0.6453 |
| pbias_drop_us | at most 5 | 1.438 | 1.536 | 1.618 | 1.487 |
| pbias_hold_us | at least 0.35 | 0.7166 | 0.7122 | 0.5633 | 0.7423 |
| pret_boost_held | at least 2 | 2.478 | 2.484 | 2.488 | 2.483 |
| fast_on_delay_us | at most 5 | 1.385 | 1.612 | 2.211 | 1.185 |
| fast_on_wait_us | at least 0 | 0.8559 | 1.046 | 1.527 | 0.706 |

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
| ramp_63_us |  | 0.4441 | 0.2837 | 0.2627 | 0.4793 |
| ramp_99_us | at most 3 | 2.06 | 1.32 | 1.224 | 2.222 |
| reset_mv |  | 5.91 | 8.629 | 9.664 | 5.431 |

### pass_stage

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| gate_for_5ma_v |  | 0.9996 | 0.8757 | 0.6256 | 1.262 |
| leakage_ua | at most 3 | 0.0005855 | 0.03949 | 0.0003154 | 0.06713 |
| retention_gate_for_200ua_v |  | 1.162 | 1.042 | 0.788 | 1.413 |
| retention_leakage_ua |  | 1.178e-08 | 0.0006457 | 9.083e-09 | 0.000775 |
| clamp_at_0v7_ua |  | 176.5 | 1252 | 176.5 | 1252 |

### core

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| tail_fast_ua |  | 2.971 | 2.936 | 2.782 | 3.042 |
| x_fast_v |  | 0.5791 | 0.4872 | 0.5766 | 0.4886 |
| cs_fast_v |  | 1.554 | 1.308 | 1.483 | 1.376 |
| gain_fast_10hz_db |  | 38.76 | 38.28 | 38.66 | 38.35 |
| gain_fast_1khz_db | at least 40 | 38.74 (missed) | 38.26 (missed) | 38.64 (missed) | 38.33 (missed) |
| follower_fast_ua |  | 83.35 | 83.26 | 79.67 | 85.73 |
| ready_fast_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |
| tail_retention_ua |  | 0.1449 | 0.1459 | 0.1418 | 0.1483 |
| x_retention_v |  | 0.4597 | 0.3314 | 0.4589 | 0.3323 |
| cs_retention_v |  | 1.445 | 1.197 | 1.379 | 1.263 |
| gain_retention_10hz_db |  | 39.26 | 38.36 | 39.23 | 38.47 |
| gain_retention_1khz_db |  | 36.55 | 35.63 | 36.46 | 35.8 |
| follower_retention_ua |  | 2.581 | 2.607 | 2.529 | 2.646 |
| ready_retention_v | at least 1.4 | 1.98 | 1.62 | 1.62 | 1.98 |
| x_floor_v |  | 0.2168 | 0.139 | 0.1418 | 0.2181 |
| gate_floor_v |  | 0.9999 | 0.8764 | 0.6261 | 1.262 |
| pm_floor_deg |  | 142.9 | 126 | 137.1 | 130.2 |
| fu_floor_mhz |  | 5.785 | 6.334 | 5.912 | 5.921 |
| gm_floor_db |  | 43.02 | 50.97 | 46.1 | 47.91 |

### regulation

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| fast_error_pct | at most 4 | 0.6694 | 0.8254 | 1.109 | 2.152 |
| fast_clamp_ua |  | 0.5675 | 0.01195 | 6.845e-07 | 14.47 |
| fast_light_vout_v |  | 1.198 | 1.21 | 1.19 | 1.226 |
| fast_light_x_v |  | 0.4956 | 0.8824 | 0.1724 | 1.328 |
| fast_light_cs_v |  | 1.558 | 1.317 | 1.484 | 1.422 |
| fast_light_gate_fast_v |  | 1.228 | 1.169 | 0.8535 | 1.545 |
| fast_light_gate_ret_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| fast_heavy_vout_v |  | 1.192 | 1.198 | 1.187 | 1.209 |
| fast_heavy_x_v |  | 0.276 | 0.53 | 0.1414 | 0.9856 |
| fast_heavy_cs_v |  | 1.629 | 1.394 | 1.548 | 1.466 |
| fast_heavy_gate_fast_v |  | 0.9975 | 0.8727 | 0.6238 | 1.257 |
| fast_heavy_gate_ret_v |  | 1.979 | 1.619 | 1.619 | 1.979 |
| retention_error_pct | at most 4 | 0.3776 | 0.9975 | 0.9412 | 2.289 |
| retention_clamp_ua |  | 1.588e-06 | 0.01607 | 1.229e-06 | 0.02376 |
| retention_light_vout_v |  | 1.205 | 1.212 | 1.196 | 1.227 |
| retention_light_x_v |  | 0.6673 | 0.8171 | 0.2816 | 1.2 |
| retention_light_cs_v |  | 1.446 | 1.201 | 1.377 | 1.273 |
| retention_light_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_light_gate_ret_v |  | 1.363 | 1.259 | 0.9867 | 1.635 |
| retention_heavy_vout_v |  | 1.2 | 1.206 | 1.189 | 1.216 |
| retention_heavy_x_v |  | 0.456 | 0.5873 | 0.07205 | 0.9655 |
| retention_heavy_cs_v |  | 1.445 | 1.199 | 1.375 | 1.269 |
| retention_heavy_gate_fast_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| retention_heavy_gate_ret_v |  | 1.157 | 1.035 | 0.7833 | 1.406 |
| fast_light_error_pct |  | 0.1682 | 0.9068 | 0.8348 | 2.396 |
| fast_light_noload_vout_v |  | 1.198 | 1.211 | 1.19 | 1.229 |
| fast_light_noload_x_v |  | 0.5119 | 0.9155 | 0.1839 | 1.343 |
| fast_light_noload_cs_v |  | 1.557 | 1.316 | 1.483 | 1.423 |
| fast_light_noload_gate_fast_v |  | 1.243 | 1.196 | 0.8825 | 1.558 |
| fast_light_noload_gate_ret_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| fast_light_noload_sink_na |  | 0.00147 | 0.7889 | 0.001468 | 0.7914 |

## Misses and failures

- core gain_fast_1khz_db at ss_cold_1v98 is 38.74, against at least 40.
- core gain_fast_1khz_db at ff_hot_1v62 is 38.26, against at least 40.
- core gain_fast_1khz_db at ss_cold_low_rc is 38.64, against at least 40.
- core gain_fast_1khz_db at ff_hot_high_rc is 38.33, against at least 40.
