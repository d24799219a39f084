# Pandrop

Pandrop is a capacitor-less LDO for SKY130 that makes a 1.2 V radio rail from a 1.62 V to 1.98 V input over 0 C to 85 C. The 100 pF output capacitor is a cap_mim_m3_1 on the die. One pin (MODE) selects a fast mode for active receive (0.1 mA to 5 mA) or a retention mode (1 uA to 200 uA) that holds the rail on a few microamps, and EN brings the rail up from power-down through a soft-start. The 0.6 V reference and the 10 uA bias current come from outside.

This is the third release. Each pass device has its own gate path, so the regulator covers the whole gate range at ss_cold and ff_hot, and a class-AB pull-down extends the fast gate below its follower's reach. EN brings the bias up before anything else moves. The error amplifier is sized by an auto-adjusting hybrid quantum genetic algorithm (`make size`). The core (bias bank and error amplifier) is drawn by a gdstk script, passes DRC and LVS, and every testbench simulates its extracted netlist. The pass stage, divider and soft-start are still schematics. A behavioural model in Python (`pandrop/model.py`, [the model notes](doc/model.md)) takes its parameters from block runs at each corner, gives the output noise, the static error's parts and the average current of a wake profile, and agrees with the transistors on the start-up time within 12 % with the core extracted. The [datasheet](doc/datasheet.md) collects the figures and curves.

## Block diagram

```
            VIN ──────────┬─────────────────────────┬───────────────────────────┐
                          │                         │                           │
 IBIAS, MODE, EN ─► bias_bank* PBIAS,PFOL,PRET─► error_amp* GATE_FAST─► pass_stage ─┬── VOUT
                     │  FAST_ON, RET_ON, RAMP ──►  ▲  ▲  X ─GATE_RET──►  │  │       │
                     └─ READY ─┐                   │  │  ▲◄──Cc,Rz────────┘  │    100 pF
 VREF ─────────────► soft_start ──VREF_SS─────────┘  │  CS ◄──SENSE─────────┘       │
                                                    FB ◄──── divider ◄──────────────┤
 VSS ───────────────────────────────────────────────────────────────────────────────┘

 * drawn together as the cell core and simulated as extracted
```

The bias bank and the error amplifier form one cell, `core` (`cells/core.spice`), which is drawn (`layout/core.py`, see [the layout notes](doc/layout.md)) and simulated as extracted.

| Block | File | Contents |
|---|---|---|
| bias_bank | `cells/bias_bank.spice` | NMOS diode for IBIAS and switched NMOS segments into three PMOS diodes: PBIAS (tail), PFOL (fast follower) and PRET (retention follower, boosted in the hold after MODE falls); the MODE delay that raises the fast bias before the paths swap on MODE rising and, on MODE falling, swaps the paths at once and drops the bias 1.2 us to 2.0 us later (bias_bank block testbench); the path enables FAST_ON and RET_ON, which close the incoming follower's drain before opening the outgoing one; the enable ramp and READY |
| error_amp | `cells/error_amp.spice` | PMOS pair (n-well on VIN) on a 10-unit tail that the load sense adds to, NMOS mirror load whose sources close slowly with the enable ramp, a short fast follower (40 fingers, l = 0.15 um) onto GATE_FAST and a long retention follower (30 fingers, l = 0.25 um) onto GATE_RET, each selected by its drain switch, with the unused gate parked at VIN; the fast gate floor (`gate_floor`, a class-AB pull-down that acts only near the follower's floor); the output clamp's 5:3 comparator (3 uA, retention only) |
| pass_stage | `cells/pass_stage.spice` | 2.5 mm fast pass device at l = 0.18 um with a 1:400 sense copy, 5 mm retention pass device at l = 0.25 um, 3.7 pF Cc with 873 Ohm Rz from VOUT to X, 1.2 pF from VOUT to GATE_FAST, and the output clamp's 200-finger NMOS sink on VOUT |
| divider | `cells/divider.spice` | two 300 kOhm res_high_po strings and a feed-forward MIM across the upper one |
| soft_start | `cells/soft_start.spice` | 88 kOhm and 4.8 pF from VREF, reset until READY |
| top level | `cells/pandrop.spice` | the core and the other three blocks, the 100 pF output capacitor and estimated loads of the wires between blocks |

## Pins

| Pin | Level | Notes |
|---|---|---|
| VIN | 1.62 V to 1.98 V | also supplies the control inverters |
| VSS | 0 V | substrate |
| VOUT | 1.2 V | 0.1 mA to 5 mA (fast), 1 uA to 200 uA (retention) |
| VREF | 0.6 V | drives a resistor into a capacitor |
| IBIAS | 10 uA into the pin | |
| EN | CMOS, VIN referred | low is power-down |
| MODE | CMOS, VIN referred | high is fast |

The radio must keep three rules: MODE is high only while at least 0.1 mA is drawn, MODE changes only with the load between 0.1 mA and 0.2 mA, and a fast start begins with the RX load applied.

## Results

Every figure below is from `signoff run signoff/pandrop.toml` (run by `make check`) at the locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The core is simulated as extracted from its layout (capacitance only), and the pass stage, divider and soft-start as schematics with estimated loads on the wires between blocks. Each cell gives the extracted figure first and then the same row from `signoff sim signoff/pandrop.toml wake stability regulation startup load_step quiescent psrr model --schematic`, which simulates the schematic of every block, on the same cells. Where a row also names 1.62 V and 1.98 V, the worse of the two is given, and a mismatch row gives the mean plus three sigma of 30 fixed-seed samples. The model testbench's row, model_startup, compares the model's start-up time with the transistors' in the same command. Every row is met except the two stretch rows, which gate nothing, and the project row output_fast_light, which fails at ff_hot and 1.98 V and stands in `signoff/pending`, so the verdict is SIGNOFF OPEN. The other two items there (the first-stage gain of the accuracy budget and the output clamp's margin) are items of the plan, not rows.

| Row | Testbench | Limit | tt, extracted / schematic | ss_cold, extracted / schematic | ff_hot, extracted / schematic |
|---|---|---|---|---|---|
| function_typical | wake | at most 4 % | 0.66 / 0.65 % | | |
| function | wake | at most 4 % | 0.66 / 0.65 % | 1.68 / 1.64 % | 2.79 / 2.48 % |
| output_fast | regulation | at most 4 % | 0.99 / 0.98 % | 0.90 / 0.88 % | 2.14 / 2.04 % |
| output_retention | regulation | at most 4 % | 0.84 / 0.83 % | 1.23 / 1.20 % | 2.79 / 2.48 % |
| output_fast_mismatch | regulation | at most 4 % | 1.57 / 1.44 % | 1.50 / 1.36 % | 2.69 / 2.66 % |
| output_retention_mismatch | regulation | at most 4 % | 1.33 / 1.38 % | 1.82 / 1.74 % | 3.47 / 3.24 % |
| phase_margin_fast | stability | at least 45 deg | 47.5 / 48.1 deg | 46.3 / 46.1 deg | 49.6 / 48.9 deg |
| phase_margin_retention | stability | at least 45 deg | 49.0 / 48.5 deg | 49.5 / 49.1 deg | 49.5 / 49.0 deg |
| startup_time | startup | at most 3 us | 2.63 / 2.55 us | 2.88 / 2.54 us | 2.17 / 2.10 us |
| startup_peak | startup | at most 1.32 V | 1.192 / 1.192 V | 1.204 / 1.190 V | 1.209 / 1.209 V |
| load_step_undershoot | load_step | at most 300 mV | 75 / 72 mV | 61 / 60 mV | 87 / 83 mV |
| quiescent_fast | quiescent | at most 120 uA | 114.7 / 114.6 uA | | |
| quiescent_retention | quiescent | at most 8 uA | 7.49 / 7.49 uA | | |
| psrr_100k | psrr | at least 26 dB | 30.9 / 31.1 dB | 31.5 / 31.1 dB | 27.1 / 27.2 dB |
| startup_time_stretch | startup | at most 1 us | 2.63 / 2.55 us | 2.88 / 2.54 us | 2.17 / 2.10 us |
| psrr_1m_stretch | psrr | at least 20 dB | 16.4 / 16.8 dB | 8.3 / 8.4 dB | 15.8 / 16.1 dB |
| model_startup | model | at most 20 % | 1.4 / 1.1 % | 11.7 / 22.5 % | 0.6 / 0.3 % |
| release_peak (project row) | wake | at most 1.32 V | 1.300 / 1.296 V | 1.315 / 1.310 V | 1.290 / 1.288 V |
| fast_release_peak (project row) | load_step | at most 1.32 V | 1.267 / 1.265 V | 1.235 / 1.234 V | 1.296 / 1.294 V |
| powerdown (project row) | quiescent | at most 1 uA | 0.002 / 0.002 uA | 0.001 / 0.001 uA | 0.39 / 0.39 uA |
| output_fast_light (project row) | regulation | at most 4 % | 0.90 / 0.89 % | 0.81 / 0.79 % | 29.8 / 28.3 % |

The row output_fast_light was added after that run, and its figures are from `signoff sim signoff/pandrop.toml regulation --corner tt,ss_cold,ff_hot --samples 0`, with and without `--schematic`, which runs the same deck. It sweeps fast mode from no load to 0.1 mA (0, 1, 2, 5, 10, 20, 50 and 100 uA). The radio keeps MODE high only above 0.1 mA, but the rail must not rise if the load drops away in fast mode. At ff_hot and 1.98 V the fast pass device leaks more than a light load draws, and VOUT rises to 1.56 V with no load and 1.53 V at 1 uA. The error there is still 4.0 % at 50 uA. A keeper on VOUT that sinks this leakage in fast mode is being designed.

`signoff run signoff/core.toml` judges the drawn core on its own. DRC is clean in Magic and KLayout, LVS matches 191 devices and 13 ports, and the row phase_margin_extracted (the stability testbench's worst margin over both modes, pm_deg) reads 47.5 deg at tt, 46.3 deg at ss_cold and 49.5 deg at ff_hot on the extracted core. Its verdict is SIGNOFF PASS. The cell is 28,283 um2 with 1.88 pF of extracted wiring capacitance in all.

The drawn core moves three figures by more than a few percent. The static error at ff_hot rises by about 0.3 %, which is not wiring. The pair is drawn as 40 fingers of 5.87 um a side, and a copy of the schematic regulation run at ff_hot and 1.98 V with the pair written as those fingers (m = 40) gives the extracted 2.79 % in retention. Start-up at ss_cold takes 0.34 us longer, because wiring on the ramp, FB, VREF_SS and the fast gate delays READY and slows the loop's tracking. The first extraction missed the 3 us limit there, and the ramp and soft-start capacitors were resized for it (`doc/failures/extracted-startup.md`). The fast margin at 5 mA and ss_cold depends on the wiring of the gate floor's mirror node. It fell to 31.2 deg on the first extraction and is 48.2 deg now (`doc/failures/extracted-floor-margin.md`). The thinnest margins left are the fast phase margin at 0.1 mA at ss_cold (1.3 deg), start-up at ss_cold (0.12 us) and the release peak at ss_cold (5 mV).

The model's start-up agrees with the transistors within 1.4 % at tt and 0.6 % at ff_hot, and within 11.7 % at ss_cold, where the transistors overshoot the soft-start's ramp once the gate floor has brought the gate down and so reach their 1 % band early. The model has no such overshoot. With the core's schematic the transistors settle 0.33 us sooner there, and the model misses by 22.5 %, so the row's margin at ss_cold rests on the drawn core's wiring (`doc/model.md`).

The margins are thinnest at 0.1 mA in fast mode, where the output pole sits close to the crossover, and at 200 uA in retention. At ss_cold the fast loop is a three-stage loop once the gate floor holds the gate, and its margins from 0.2 mA to 5 mA run from 48.2 deg to 69.7 deg with the core extracted. The retention rows set the retention follower's width, which trades the floor at ss_cold against the output clamp's margin at ff_hot (`doc/failures/retention-range.md`). The MODE edges are printed by the wake testbench but have no limit of their own. With the core extracted the worst dip is 0.76 V (ss_cold, MODE falling at 0.2 mA) and the worst peak 1.53 V (ff_hot, MODE rising at 0.1 mA), because the two paths still need x about 0.2 V apart for the same current (`doc/failures/mode-handover.md`).

Before the corners counted as closed, `make crossings` ran each block's testbench and the regulation testbench at ss with 1.98 V, ff with 1.62 V, and each with the passives at the opposite extreme (`runs/crossings/`). Those runs use the schematic and were made before the core was drawn and before the ramp, soft-start and gate Miller capacitors were resized for it. The regulation rows held at all four. The core's fast first-stage gain is 38.4 dB to 39.6 dB there, short of the 40 dB of the accuracy budget, and stands on the pending list.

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
