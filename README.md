# Pandrop

Pandrop is a capacitor-less LDO for SKY130 that makes a 1.2 V radio rail from a 1.62 V to 1.98 V input over 0 C to 85 C. The 100 pF output capacitor is a cap_mim_m3_1 on the die. One pin (MODE) selects a fast mode for active receive (up to 5 mA, from no load) or a retention mode (1 uA to 200 uA) that holds the rail on a few microamps, and EN brings the rail up from power-down through a soft-start. The 0.6 V reference and the 10 uA bias current come from outside.

This is the third release, with fast mode extended down to no load. Each pass device has its own gate path, so the regulator covers the whole gate range at ss_cold and ff_hot, and a class-AB pull-down extends the fast gate below its follower's reach. A keeper holds the fast pass current near 80 uA when the load falls below that, and the amplifier's fixed tail is small (3 uA) with a load sense supplying the rest, so the loop keeps at least 47.8 degrees from no load to 5 mA by both loop breaks. EN brings the bias up before anything else moves. The error amplifier is sized by an auto-adjusting hybrid quantum genetic algorithm (`make size`). The core (bias bank and error amplifier) is drawn by a gdstk script, passes DRC and LVS, and every testbench simulates its extracted netlist. The pass stage, divider and soft-start are still schematics. A behavioural model in Python (`pandrop/model.py`, [the model notes](doc/model.md)) takes its parameters from block runs at each corner, gives the output noise, the static error's parts and the average current of a wake profile, and agrees with the transistors on the start-up time within 11 % with the core extracted. The [datasheet](doc/datasheet.md) collects the figures and curves.

## Block diagram

```
            VIN ──────────┬─────────────────────────┬───────────────────────────┐
                          │                         │                           │
 IBIAS, MODE, EN ─► bias_bank* PBIAS,PFOL,PRET─► error_amp* GATE_FAST─► pass_stage ─┬── VOUT
                     │  FAST_ON, RET_ON, RAMP ──►  ▲  ▲  X ─GATE_RET──►  │  │       │
                     └─ READY ─┐                   │  │  ▲◄──Cc,Rz────────┘  │    100 pF
 VREF ─────────────► soft_start ──VREF_SS─────────┘  │  CS ◄──SENSE─────────┤       │
                                                     │  KEEP ◄──KEEP───────┤       │
                                                     │  OVR ───► sink ─────┘       │
                                                    FB ◄──── divider ◄──────────────┤
 VSS ───────────────────────────────────────────────────────────────────────────────┘

 * drawn together as the cell core and simulated as extracted
```

The bias bank and the error amplifier form one cell, `core` (`cells/core.spice`), which is drawn (`layout/core.py`, see [the layout notes](doc/layout.md)) and simulated as extracted.

| Block | File | Contents |
|---|---|---|
| bias_bank | `cells/bias_bank.spice` | NMOS diode for IBIAS and switched NMOS segments into three PMOS diodes: PBIAS (tail, 0.5 uA in fast mode), PFOL (fast follower) and PRET (retention follower, boosted in the hold after MODE falls); the MODE delay that raises the fast bias before the paths swap on MODE rising and, on MODE falling, swaps the paths at once and drops the bias 1.2 us to 2.0 us later (bias_bank block testbench); the path enables FAST_ON and RET_ON, which close the incoming follower's drain before opening the outgoing one; the enable ramp and READY |
| error_amp | `cells/error_amp.spice` | PMOS pair (n-well on VIN) on a 6-unit tail (3 uA in fast mode) that the load sense adds to, a tail boost of 3.4 uA while X nears the pair's common source, a slew assist (`slew_boost`) that pulls X down while FB is far below INP, NMOS mirror load whose sources close slowly with the enable ramp, a short fast follower (40 fingers, l = 0.15 um) onto GATE_FAST and a long retention follower (30 fingers, l = 0.25 um) onto GATE_RET, each selected by its drain switch, with the unused gate parked at VIN; the fast gate floor (`gate_floor`, a class-AB pull-down that acts only near the follower's floor, with a clamp that pulls its level back up when the gate's fall at enable kicks it below VSS); the output clamp's 5:3 comparator (3 uA, retention only); the fast-path keeper (`keeper`), which compares its sense current with 0.24 uA from IBIAS and copies the shortfall into OVR, with 5 pF on its diode node |
| pass_stage | `cells/pass_stage.spice` | 2.5 mm fast pass device at l = 0.18 um with a 1:256 sense copy for the tail and a 1:490 sense copy for the keeper, 5 mm retention pass device at l = 0.25 um, 3.7 pF Cc with 873 Ohm Rz from VOUT to X, 1.2 pF from VOUT to GATE_FAST, and the 150-finger NMOS sink on VOUT that the output clamp and the keeper share |
| divider | `cells/divider.spice` | two 300 kOhm res_high_po strings and a feed-forward MIM across the upper one |
| soft_start | `cells/soft_start.spice` | 70 kOhm and 4.8 pF from VREF, reset until READY |
| top level | `cells/pandrop.spice` | the core and the other three blocks, the 100 pF output capacitor and estimated loads of the wires between blocks |

## Pins

| Pin | Level | Notes |
|---|---|---|
| VIN | 1.62 V to 1.98 V | also supplies the control inverters |
| VSS | 0 V | substrate |
| VOUT | 1.2 V | 0 to 5 mA (fast), 1 uA to 200 uA (retention) |
| VREF | 0.6 V | drives a resistor into a capacitor |
| IBIAS | 10 uA into the pin | |
| EN | CMOS, VIN referred | low is power-down |
| MODE | CMOS, VIN referred | high is fast |

MODE must change only with the load between 0.1 mA and 0.2 mA. Fast mode may run at any load up to 5 mA. Start-up is specified with the 5 mA RX load applied, and a start with no load or a light load fails, because it overshoots 1.32 V at ff_hot (the startup testbench's listed case at 0.1 mA).

## Results

Every figure below is from `signoff run signoff/pandrop.toml` (run by `make check`) on the committed cells, at the locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The core is simulated as extracted from its layout (capacitance only), and the pass stage, divider and soft-start as schematics with estimated loads on the wires between blocks. Where a row also names 1.62 V and 1.98 V (and 0 C and 85 C), the worst of them is given, and a mismatch row gives the mean plus three sigma of 30 fixed-seed samples. The last column is the worst corner of the third release's run, before the keeper and the smaller tail. The schematic-only columns of the third release were not rerun. Every row is met except the two stretch rows, which gate nothing, and the verdict is SIGNOFF PASS. The three items in `signoff/pending` (the first-stage gain of the accuracy budget, the output clamp's margins and the release to no load in fast mode) are items of the plan and listed cases, not rows.

| Row | Testbench | Limit | tt | ss_cold | ff_hot | Third release, worst |
|---|---|---|---|---|---|---|
| function_typical | wake | at most 4 % | 0.65 % | | | 0.66 % |
| function | wake | at most 4 % | 0.65 % | 1.73 % | 2.83 % | 2.79 % |
| output_fast | regulation | at most 4 % | 0.98 % | 0.89 % | 2.14 % | 2.14 % |
| output_retention | regulation | at most 4 % | 0.84 % | 1.23 % | 2.83 % | 2.79 % |
| output_fast_mismatch | regulation | at most 4 % | 1.59 % | 1.67 % | 2.71 % | 2.69 % |
| output_retention_mismatch | regulation | at most 4 % | 1.31 % | 1.87 % | 3.57 % | 3.47 % |
| phase_margin_fast | stability | at least 45 deg | 54.9 deg | 47.8 deg | 53.5 deg | 46.3 deg (42.7 deg by the FB break) |
| phase_margin_retention | stability | at least 45 deg | 49.2 deg | 49.7 deg | 49.6 deg | 49.0 deg |
| startup_time | startup | at most 3 us | 2.24 us | 2.49 us | 1.86 us | 2.88 us |
| startup_peak | startup | at most 1.32 V | 1.192 V | 1.193 V | 1.209 V | 1.209 V |
| load_step_undershoot | load_step | at most 300 mV | 108 mV | 78 mV | 88 mV | 87 mV |
| quiescent_fast (fast, 0.1 mA to 5 mA, input less load current, IBIAS excluded) | quiescent | at most 120 uA | 113.4 uA | | | 114.7 uA |
| quiescent_retention (retention, 1 uA to 200 uA, input less load current, IBIAS excluded) | quiescent | at most 8 uA | 7.52 uA | | | 7.49 uA |
| psrr_100k | psrr | at least 26 dB | 31.8 dB | 30.0 dB | 27.4 dB | 27.1 dB |
| startup_time_stretch | startup | at most 1 us | 2.24 us | 2.49 us | 1.86 us | 2.88 us |
| psrr_1m_stretch | psrr | at least 20 dB | 14.6 dB | 8.0 dB | 14.2 dB | 8.3 dB |
| model_startup | model | at most 20 % | 2.1 % | 10.2 % | 0.8 % | 11.7 % |
| startup_time_range (project row) | startup | at most 3 us | 2.31 us | 2.79 us | 1.86 us | not run |
| startup_peak_range (project row) | startup | at most 1.32 V | 1.203 V | 1.199 V | 1.209 V | not run |
| release_peak (project row) | wake | at most 1.32 V | 1.297 V | 1.311 V | 1.289 V | 1.315 V |
| fast_release_peak (project row) | load_step | at most 1.32 V | 1.315 V | 1.257 V | 1.313 V | 1.296 V |
| powerdown (project row) | quiescent | at most 1 uA | 0.002 uA | 0.001 uA | 0.39 uA | 0.39 uA |
| output_fast_light (project row) | regulation | at most 4 % | 0.51 % | 0.76 % | 2.31 % | 29.8 % |
| phase_margin_fast_light (project row) | stability | at least 45 deg | 55.2 deg | 48.2 deg | 51.7 deg | -2.4 deg (gate break only) |

The stability testbench breaks the loop at the active pass gate and at FB at every point, and every margin is the worse of the two. At 0.1 mA in fast mode that gives 63.1, 64.8 and 53.5 deg at tt, ss_cold and ff_hot, against 42.7, 42.9 and 44.6 deg by the FB break on the third release, and a 5 % load step there settles with a damping ratio of 0.70, 0.69 and 0.54 (0.40 before). The fixed tail is 3 uA instead of 10 uA and the load sense 1:256 instead of 1:400, so the tail at 5 mA is unchanged and the loop at light load crosses at about 0.56 MHz at tt instead of about 1.3 MHz. The worst fast margin is now at 5 mA and ss_cold (47.8 deg at the gate break, where the gate floor holds the gate), as on the third release. With no load the keeper sinks 80, 63 and 120 uA from VOUT at tt, ss_cold and ff_hot, so the fast pass device carries that plus the divider's 2 uA. It lets go near 95 uA of pass current at tt, and in a scratch schematic run at tt and 1.8 V it carried 0.17 uA at the quiescent row's 0.1 mA. Its own loop, broken at OVR, has 94 to 96 deg and 26 dB to 33 dB of gain margin. The output clamp's loop, broken at OVR with 6 uA forced into VOUT at 1 uA so that the clamp regulates, has 18.9, 21.4 and 17.4 deg and 13 dB to 18 dB of gain margin. It is stable but poorly damped, which stands on the pending list with the clamp's trip margin. The gate floor's own loop, broken on the core's block testbench at the ss_cold 5 mA operating point, has 129 to 138 deg (`python3 benches/blocks/run_block.py core`, schematic).

The smaller tail cost speed where the loop slews, and three circuits pay it back (`doc/failures/light-load-tail.md`). A slew assist pulls X down with up to about 9 uA while FB is more than about 45 mV below INP, without which the start at ss_cold took 3.65 us. The tail grows by 3.4 uA once X nears the pair's common source, which only happens at ff_hot and light load and lifts the first stage's gain there. PBIAS runs at 0.5 uA in fast mode so that the enable ramp keeps its timing. The release from 2 mA to 0.1 mA is the thinnest row left, 1.315 V at tt against 1.32 V, because the loop is slower at the light end of that release. A release from 2 mA to no load in fast mode, a listed case of the load_step testbench, peaks at 1.427 V at tt and 1.608 V at ff_hot, above 1.32 V for 5.9 us and 12.8 us, because the keeper takes several microseconds to take over (`signoff sim signoff/pandrop.toml load_step --corner tt,ss_cold,ff_hot -j 3`). It stands in `signoff/pending`. The retention release peak at ss_cold is 1.311 V with a 150-finger clamp sink, which also pays for the keeper's share of OVR.

The startup testbench runs at 1.62 V and 1.98 V, 0 C and 85 C at every corner as well (project rows startup_time_range and startup_peak_range), because the soft-start's ramp is slowest at ss with its high passives at 85 C and 1.98 V. The output enters its 1 % band about 4.6 time constants after READY, so the soft-start is 70 kOhm into 4.8 pF, and the slowest start, at ss, 1.98 V and 85 C, takes 2.79 us. At ss, 1.62 V and 0 C the follower alone cannot carry 5 mA, so the gate floor must act as soon as the fast path is enabled. The gate's fall at that moment kicks the floor's level below VSS, and the floor stays off until the level is back above X, so a clamp on the level brings it back within about 0.1 us instead of about 0.5 us (`doc/failures/startup-crossings.md`). The highest peak over the twelve points is 1.209 V (ff_hot, 1.98 V, 85 C). The model reads 10.2 % slow at ss_cold (`doc/model.md`).

The MODE edges are printed by the wake testbench but have no limit of their own. The worst dip is 0.75 V (ss_cold, MODE falling at 0.2 mA) and the worst peak 1.53 V (ff_hot, MODE rising at 0.2 mA), as on the third release (`doc/failures/mode-handover.md`).

`signoff run signoff/core.toml` judges the drawn core on its own. DRC is clean in Magic and KLayout, LVS matches on 14 ports (netgen counts 177 devices, with parallel fingers merged, and 104 nets), and the row phase_margin_extracted (the stability testbench's worst margin over both modes, pm_deg, both breaks) reads 49.2 deg at tt, 47.8 deg at ss_cold and 49.6 deg at ff_hot on the extracted core. Its verdict is SIGNOFF PASS. The cell is 206.5 um x 197.6 um (40,811 um2) with 2.33 pF of extracted wiring capacitance in all.

The CI run behind the table (`bash .ci/run` on a fresh clone, which runs `make check`) took 45 minutes on 8 cores: the installs, pytest, the two-generation sizing run and the layout about a minute, `signoff run signoff/core.toml` about 4 minutes and `signoff run signoff/pandrop.toml` about 41 minutes (39 of them for the rows, 1.5 for the faults), above the aim of 30 minutes. The runs are CPU-bound, about 16,600 CPU-seconds for the rows. The regulation testbench's 186 runs (30 mismatch samples at two supplies and three corners, about 55 s each with eight at once) take 10,200 of them, and the load_step testbench 2,800, most of it the 10 ns step at 5 mA, about 15 minutes a corner once the regulation runs have finished. The start-up rows over supply and temperature add twelve start-up runs, about 860 CPU-seconds. The regulation testbench's DC sweeps have 11 points a mode, which printed the same figures as the 51 points of the third release in 58 compared runs, and its retention step, which no mismatch sample needs, runs once per corner in the load_step testbench.

`make crossings` ran each block's testbench and the regulation testbench at ss with 1.98 V, ff with 1.62 V, and each with the passives at the opposite extreme (`runs/crossings/`), on the schematic of the committed cells. The regulation rows held at all four, with the output from no load to 0.1 mA in fast mode within 2.4 %, and the gate floor's own loop has 126 deg to 143 deg there. The core's fast first-stage gain is 38.3 dB to 38.7 dB at the three corners and 38.3 dB to 38.7 dB at the crossings, short of the 40 dB of the accuracy budget, and stands on the pending list.

![Wake cycle at tt](doc/wake_tt.png)

![Return ratio at the active pass gate at tt](doc/loop_tt.png)

The two plots, and the datasheet's curves, are made by `make plots` (`python3 doc/plots.py`) from `signoff sim` runs of the testbenches with the core extracted, with the cells as committed.

![Core layout](doc/layout.png)

The core's layout, drawn from the GDS by `layout/plot.py` (see [the layout notes](doc/layout.md)).

## Tools and set-up

The project needs ngspice (45), Magic, netgen and KLayout (which `signoff` drives), the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest, matplotlib and gdstk, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification over the corners and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

On a fresh machine, two commands do the whole set-up and run:

    python3 -m pip install numpy scipy pytest matplotlib gdstk && make wake    # the wake cycle at typical
    bash .ci/run                                                               # every test and check

`make layout` writes the core's GDS to `build/gds/core.gds`, which every simulation of the regulator extracts, so `make wake` runs it first and then `signoff sim signoff/pandrop.toml wake --corner tt`. The test command of CI is `make check`: the pytest suite, a two-generation run of the sizing search, the layout, and `signoff run` on each configuration in `signoff/`.

Other targets: `make plots` remakes the datasheet's plots under `doc/`, `make gmid` writes the gm/ID tables to `build/gmid/`, `make size` runs the full sizing search and records it in `runs/sizing/`, `python3 benches/blocks/run_block.py BLOCK` runs a block testbench at the three corners, and `make crossings` runs every block testbench and the regulation bench at the crossings of the specification's ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, and each extreme with the passives at the other end) and records them in `runs/crossings/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level |
| `layout/` | the gdstk script that draws the core, and the script that plots it |
| `benches/` | one ngspice deck per testbench with its post script; the model testbench, a Python command (`model.py`) with its block runs in `model_*.py`; `benches/blocks/` holds block testbenches |
| `pandrop/` | gm/ID tables, the sizing search and its evaluation, loop and settling measurements, the block-run sessions and the behavioural model |
| `signoff/` | the configurations of the regulator (`pandrop.toml`) and of the drawn core (`core.toml`), copies of their locked limits, and the pending list |
| `tests/` | pytest; `cases/` for inputs we wrote, `faults/` for planted faults |
| `runs/` | records of long make targets |
| `doc/` | datasheet and its plots, design review, model, layout and sizing notes, and design failure notes |
