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
| bias_bank | PBIAS and PFOL diode currents, load currents, margins and settling in each mode and in power-down, over an 80 us transient |
| divider | FB over VOUT at 1 kHz, 1 MHz and 5 MHz with the INN gate as its load |
| soft_start | time from EN (1 kOhm, 10 ns edge) to 63 % and 99 % of VREF at VREF_SS, and VREF_SS while EN is low; a fixed 0.25 pF MIM stands in for the INP gates (0.20 pF for the pair, 0.05 pF for the clamp comparator, 20 fF of wire, at tt) |
| pass_stage | gate voltage for 5 mA and drain current with the gate at VIN (VOUT at 1.2 V, sweep of the gate), and the clamp sink's current with OVR at 0.7 V |
| regulation | worst output error in each mode over its load range, with the gate-range diagnostics, at the crossing's VIN |

The regulation bench at the two VIN crossings repeats runs that the specification's rows already make at the locked corners, whose line range covers both ends of VIN. The passives crossings are new to it.

## Figures

Each figure's unit is the last part of its name. A limit is given where one applies at every locked corner: a block limit of `benches/blocks/run_block.py`, or for the regulation bench the specification's single-run rows. A value that misses its limit is marked (missed), and a crossing whose run failed reads failed.

### bias_bank

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| pbias_diode_fast_ua |  | 1.011 | 1.003 | 0.9875 | 1.022 |
| pfol_diode_fast_ua |  | 2.014 | 1.997 | 1.966 | 2.036 |
| tail_fast_ua |  | 10.1 | 9.95 | 9.759 | 10.25 |
| follower_fast_ua |  | 60.27 | 59.33 | 58.21 | 61.15 |
| supply_fast_ua |  | 3.025 | 3 | 2.953 | 3.058 |
| pbias_fast_v |  | 0.848 | 0.6486 | 0.4897 | 1.007 |
| pfol_fast_v |  | 0.7919 | 0.584 | 0.4341 | 0.942 |
| ibias_v |  | 0.6614 | 0.5775 | 0.6614 | 0.5775 |
| pbias_fast_margin_mv | at least 0 | 744.5 | 517 | 388.6 | 870 |
| pfol_fast_margin_mv | at least 0 | 679.9 | 442.1 | 325.4 | 794 |
| pbias_diode_retention_na |  | 15.04 | 15.14 | 15.02 | 15.16 |
| pfol_diode_retention_na |  | 51.89 | 52 | 51.64 | 52.2 |
| tail_retention_ua |  | 0.1514 | 0.1516 | 0.1492 | 0.1538 |
| follower_retention_ua |  | 1.563 | 1.557 | 1.536 | 1.582 |
| supply_retention_na |  | 66.94 | 67.15 | 66.66 | 67.37 |
| pbias_retention_v |  | 1.085 | 0.9331 | 0.7248 | 1.293 |
| pfol_retention_v |  | 1.019 | 0.8564 | 0.6588 | 1.216 |
| pbias_retention_margin_mv | at least 0 | 919.2 | 722 | 561.3 | 1070 |
| pfol_retention_margin_mv | at least 0 | 885.2 | 687.6 | 527.1 | 1040 |
| pbias_leak_na | at most 1.504 (a tenth of pbias_diode_retention_na) | 7.236e-06 | 0.004664 | 6.694e-06 | 0.004986 |
| pfol_leak_na | at most 5.189 (a tenth of pfol_diode_retention_na) | 7.136e-06 | 0.004594 | 6.593e-06 | 0.004919 |
| tail_off_na |  | 0.0108 | 0.0142 | 0.0072 | 0.0178 |
| follower_off_na |  | 0.0324 | 0.04261 | 0.0216 | 0.05341 |
| supply_off_na |  | 0.007687 | 0.0171 | 0.005034 | 0.02028 |
| pbias_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pfol_off_v |  | 1.98 | 1.62 | 1.62 | 1.98 |
| pbias_enable_settle_us |  | 0.1455 | 0.1395 | 0.15 | 0.1376 |
| pfol_enable_settle_us |  | 0.1925 | 0.1817 | 0.198 | 0.1794 |
| pbias_to_retention_settle_us |  | 7.191 | 8.36 | 7.209 | 8.341 |
| pfol_to_retention_settle_us |  | 1.322 | 1.485 | 1.332 | 1.472 |
| pbias_to_fast_settle_us |  | 0.08697 | 0.09278 | 0.09247 | 0.08974 |
| pfol_to_fast_settle_us |  | 0.1063 | 0.09969 | 0.1091 | 0.1031 |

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
| ramp_63_us |  | 0.4929 | 0.3132 | 0.2899 | 0.5324 |
| ramp_99_us | at most 3 | 2.276 | 1.449 | 1.342 | 2.458 |
| reset_mv |  | 2.408 | 3.525 | 3.952 | 2.21 |

### pass_stage

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| gate_for_5ma_v |  | 0.9996 | 0.8757 | 0.6256 | 1.262 |
| leakage_ua | at most 3 | 0.0001954 | 0.0372 | 0.0001053 | 0.06453 |
| clamp_at_0v7_ua |  | 235.3 | 1669 | 235.3 | 1669 |

### regulation

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| fast_error_pct | at most 4 | 0.7607 | 0.7866 | 95.98 (missed) | 2.31 |
| fast_light_vout_v |  | 1.197 | 1.209 | 1.184 | 1.228 |
| fast_light_x_v |  | 0.5277 | 0.9238 | 0.1215 | 1.38 |
| fast_light_cs_v |  | 1.636 | 1.401 | 1.549 | 1.478 |
| fast_light_gate_v |  | 1.228 | 1.169 | 0.8538 | 1.554 |
| fast_light_x_minus_diode_v |  | -0.1342 | 0.345 | -0.5254 | 0.7992 |
| fast_heavy_vout_v |  | 1.191 | 1.2 | 0.04822 | 1.212 |
| fast_heavy_x_v |  | 0.2761 | 0.5712 | 0.00208 | 1.027 |
| fast_heavy_cs_v |  | 1.634 | 1.397 | 1.132 | 1.472 |
| fast_heavy_gate_v |  | 0.9975 | 0.8725 | 0.7444 | 1.258 |
| fast_heavy_x_minus_diode_v |  | -0.3867 | -0.008539 | -0.6992 | 0.4458 |
| retention_error_pct | at most 4 | 0.5906 | 3.256 | 1.222 | 9.37 (missed) |
| retention_light_vout_v |  | 1.207 | 1.239 | 1.196 | 1.312 |
| retention_light_x_v |  | 0.751 | 1.19 | 0.3349 | 1.32 |
| retention_light_cs_v |  | 1.472 | 1.239 | 1.402 | 1.335 |
| retention_light_gate_v |  | 1.435 | 1.394 | 1.052 | 1.506 |
| retention_light_x_minus_diode_v |  | 0.2672 | 0.8337 | -0.1496 | 0.9636 |
| retention_heavy_vout_v |  | 1.2 | 1.214 | 1.185 | 1.268 |
| retention_heavy_x_v |  | 0.4823 | 0.8593 | 0.07547 | 1.289 |
| retention_heavy_cs_v |  | 1.47 | 1.23 | 1.4 | 1.317 |
| retention_heavy_gate_v |  | 1.188 | 1.117 | 0.8144 | 1.479 |
| retention_heavy_x_minus_diode_v |  | -0.002442 | 0.5019 | -0.4109 | 0.9319 |

## Misses and failures

- regulation fast_error_pct at ss_cold_low_rc is 95.98, against at most 4.
- regulation retention_error_pct at ff_hot_high_rc is 9.37, against at most 4.
