# Pandrop datasheet

Pandrop is a capacitor-less LDO on SKY130 that makes a 1.2 V rail from a 1.62 V to 1.98 V supply. Its 100 pF output capacitor is a MIM on the die, so VOUT needs no external capacitor, and no testbench puts one there. MODE selects one of two pass devices. In fast mode (MODE high) a 2.5 mm PMOS carries up to 5 mA for active receive, from no load, and in retention (MODE low) a 5 mm PMOS at l = 0.25 um holds 1 uA to 200 uA on about 7.5 uA of quiescent current. The output sits at twice VREF, and EN brings it up from power-down through a soft-start.

A PMOS-input error amplifier compares the divided output with VREF and drives the active pass gate through a follower of its own, while the unused gate is parked at VIN. The loop is Miller compensated from VOUT (3.7 pF with 873 Ohm). The amplifier's tail is 3 uA, and a 1:256 sense copy of the fast pass device adds its current to it, so the loop's bandwidth and supply rejection grow with the load and the crossover at light load stays below the output pole. Below about 95 uA of pass current in fast mode a keeper sinks the difference from VOUT, so the fast pass device never runs below about 80 uA (tt). A slew assist speeds the amplifier while FB is far below the reference, and the tail grows by 3.4 uA where the amplifier's output nears the top of its range (ff_hot at light load). In retention a small comparator drives a sink on VOUT once FB is about 17 mV above the reference (at tt), which holds the peak after a load release. When EN rises, the bias comes up first, and only then are the amplifier, the pass gates and the soft-start (70 kOhm and 4.8 pF from VREF) released. The bias and the amplifier are drawn as one cell (`doc/layout.md`), and the pass stage, divider and soft-start are still schematics.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VIN | supply | 1.62 V to 1.98 V | supply of the regulator and of its control logic |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 0.6 V | reference, loaded by the soft-start's 70 kOhm into 4.8 pF |
| IBIAS | input | 10 uA into the pin | bias current, sunk by an NMOS diode to VSS |
| EN | input | CMOS, VIN referred | high enables, low is power-down |
| MODE | input | CMOS, VIN referred | high selects fast mode, low selects retention |
| VOUT | output | 1.2 V | regulated output, 100 pF to VSS on the die |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VIN | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| Reference, VREF | | 0.6 | | V |
| Bias current, IBIAS | | 10 | | uA |
| Load, fast mode (MODE high) | 0 | | 5 | mA |
| Load, retention (MODE low) | 0.001 | | 0.2 | mA |

MODE must change only while the load is between 0.1 mA and 0.2 mA. Fast mode holds its margins and its output from no load upwards, so MODE may stay high through an idle gap in receive. Start-up is specified with the 5 mA RX load applied. A start with no load or a light load fails, because it overshoots 1.32 V at ff_hot (1.322 V at 0.1 mA, the startup testbench's listed case, core extracted).

The benches drive EN and MODE through 1 kOhm with 10 ns edges. The start-up figures are for EN rising from power-down with MODE high. A start with MODE low comes up far more slowly. EN must stay low until VIN is within 1.62 V to 1.98 V, and must not be tied to VIN, because with EN high while VIN ramps up quickly the output overshoots well above 1.32 V. When EN falls under load, VOUT first rises briefly before the rail turns off. IBIAS may arrive after EN, because start-up waits for the bias (the startup bench runs a case with IBIAS 2 us late). After MODE falls, the fast bias is held for another 1.2 us to 2.0 us (bias_bank block testbench), and a MODE edge still moves VOUT (see the last rows of the table below).

## Electrical characteristics

Every figure below comes from one `signoff run signoff/pandrop.toml` on the committed cells, with the core extracted from its layout (capacitance only) and the other blocks as schematics, as listed in the README's results table. Typ is the tt corner (1.8 V, 27 C). Min and max are the least and greatest of tt, ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 85 C), with the corner in parentheses. Where a row names both supply ends, each corner gives the worse of 1.62 V and 1.98 V. Mismatch rows give the mean plus three sigma of 30 fixed-seed samples. Rows marked "printed" are figures that the testbench prints in the same run without a limit of their own. Every phase margin is the worse of the loop broken at the active pass gate and at FB.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench, row |
|---|---|---|---|---|---|---|
| Output voltage | 2 x VREF | | 1.2 | | V | |
| Output error | fast, 0.1 mA to 5 mA, VIN 1.62 V and 1.98 V | 0.89 (ss_cold) | 0.98 | 2.14 (ff_hot) | % | regulation, output_fast |
| Output error | fast, no load to 0.1 mA, VIN 1.62 V and 1.98 V | 0.51 (tt) | 0.51 | 2.31 (ff_hot) | % | regulation, output_fast_light |
| Output error | retention, 1 uA to 200 uA, VIN 1.62 V and 1.98 V | 0.84 (tt) | 0.84 | 2.83 (ff_hot) | % | regulation, output_retention |
| Output error, mismatch | fast, 0.1 mA to 5 mA | 1.59 (tt) | 1.59 | 2.71 (ff_hot) | % | regulation, output_fast_mismatch |
| Output error, mismatch | retention, as above | 1.31 (tt) | 1.31 | 3.57 (ff_hot) | % | regulation, output_retention_mismatch |
| Settled error over a wake cycle | both modes | 0.65 (tt) | 0.65 | 2.83 (ff_hot) | % | wake, function |
| Phase margin | fast, 0.1 mA to 5 mA | 47.8 (ss_cold) | 54.9 | 54.9 (tt) | deg | stability, phase_margin_fast |
| Phase margin | fast, no load, 10 uA and 50 uA | 48.2 (ss_cold) | 55.2 | 55.2 (tt) | deg | stability, phase_margin_fast_light |
| Phase margin | retention, 1 uA to 200 uA | 49.2 (tt) | 49.2 | 49.7 (ss_cold) | deg | stability, phase_margin_retention |
| Damping ratio of a 5 % load step | fast, 0.1 mA | 0.54 (ff_hot) | 0.70 | 0.70 (tt) | | stability, printed |
| Damping ratio of a 5 % load step | fast, 5 mA | 0.39 (ss_cold) | 0.50 | 0.60 (ff_hot) | | stability, printed |
| Damping ratio of a 4 uA load step | fast, no load | 0.41 (ss_cold) | 0.58 | 0.58 (tt) | | stability, printed |
| Keeper loop phase margin | fast, no load, 10 uA and 50 uA, broken at OVR | 94.2 (tt) | 94.2 | 96.2 (ff_hot) | deg | stability, printed |
| Output clamp loop phase margin | retention, 1 uA, 6 uA forced into VOUT, broken at OVR | 17.4 (ff_hot) | 18.9 | 21.4 (ss_cold) | deg | stability, printed |
| Start-up time, EN to within 1 % | fast, 5 mA | 1.86 (ff_hot) | 2.24 | 2.49 (ss_cold) | us | startup, startup_time |
| Start-up time, EN to within 1 % | fast, 5 mA, each corner at VIN 1.62 V and 1.98 V, 0 C and 85 C | 1.74 (ff, 1.62 V, 0 C) | 2.24 | 2.79 (ss, 1.98 V, 85 C) | us | startup, startup_time_range |
| Start-up peak | fast, 5 mA | 1.192 (tt) | 1.192 | 1.209 (ff_hot) | V | startup, startup_peak |
| Start-up peak | fast, 5 mA, each corner at VIN 1.62 V and 1.98 V, 0 C and 85 C | 1.187 (tt, 1.62 V, 0 C) | 1.192 | 1.209 (ff, 1.98 V, 85 C) | V | startup, startup_peak_range |
| Load step undershoot | 0.1 mA to 2 mA in 1 us | 78 (ss_cold) | 108 | 108 (tt) | mV | load_step, load_step_undershoot |
| Peak after a load release | fast, 2 mA to 0.1 mA in 1 us | 1.257 (ss_cold) | 1.315 | 1.315 (tt) | V | load_step, fast_release_peak |
| Peak after a load release | fast, 2 mA to no load in 1 us | 1.330 (ss_cold) | 1.427 | 1.608 (ff_hot) | V | load_step, printed (above 1.32 V for 2.0 us to 12.8 us) |
| Peak after a load release | retention, 200 uA to 1 uA in 1 us | 1.289 (ff_hot) | 1.297 | 1.311 (ss_cold) | V | wake, release_peak |
| Quiescent current | fast, 0.1 mA to 5 mA, input less load current, IBIAS excluded | | 113.4 | | uA | quiescent, quiescent_fast (tt only) |
| Quiescent current | retention, 1 uA to 200 uA, input less load current, IBIAS excluded | | 7.52 | | uA | quiescent, quiescent_retention (tt only) |
| Keeper current | fast, no load | 63 (ss_cold) | 80 | 120 (ff_hot) | uA | stability, printed |
| Power-down current | EN low, VOUT at 0 V and 1.2 V | 0.001 (ss_cold) | 0.002 | 0.39 (ff_hot) | uA | quiescent, powerdown |
| Supply rejection | fast, 5 mA, 100 kHz | 27.4 (ff_hot) | 31.8 | 31.8 (tt) | dB | psrr, psrr_100k |
| Supply rejection | fast, 5 mA, 1 MHz | 8.0 (ss_cold) | 14.6 | 14.6 (tt) | dB | psrr, psrr_1m_stretch (goal of 20 dB not met) |
| Lowest VOUT after a MODE edge | at 0.1 mA and 0.2 mA | 0.75 (ss_cold) | 1.09 | | V | wake, printed |
| Highest VOUT after a MODE edge | at 0.1 mA and 0.2 mA | | 1.38 | 1.53 (ff_hot) | V | wake, printed |

The keeper current is what the keeper sinks from VOUT with no load in fast mode, and it adds to the quiescent current there. The keeper takes several microseconds to take over after a large release, so a fast-mode release from 2 mA to no load overshoots 1.32 V (row above, from the load_step testbench in a `signoff sim` of the same cells); this stands on the pending list. It falls as the load rises and is about zero from 0.1 mA up at tt. The output clamp's loop is stable but poorly damped (13 dB to 18 dB of gain margin), which stands on the pending list. The MODE-edge rows give the lowest dip and the highest peak over the wake cycle's four MODE edges.

## Model figures

These are figures of the behavioural model (`pandrop/model.py`, described in `doc/model.md`), not of a transistor run. Its parameters come from block runs that the model testbench makes at each corner on the same netlist (core extracted, other blocks as schematics), in `signoff sim signoff/pandrop.toml model`, which `signoff run` also makes. Min, typ and max are taken over the three corners as above.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Output noise, 100 Hz to 10 MHz | fast, 5 mA | 226 (tt) | 226 | 441 (ss_cold) | uV rms |
| Output noise, 100 Hz to 10 MHz | retention, 200 uA | 129 (ss_cold) | 138 | 155 (ff_hot) | uV rms |
| Offset error, 3 sigma | fast | 0.46 (ff_hot) | 0.47 | 0.47 (ss_cold) | % |
| Offset error, 3 sigma | retention | 0.45 (ff_hot) | 0.46 | 0.47 (ss_cold) | % |
| Line error | fast, 1.62 V to 1.98 V, worse load end | 0.60 (ss_cold) | 0.85 | 1.07 (ff_hot) | % |
| Line error | retention, as above | 0.74 (tt) | 0.74 | 1.71 (ff_hot) | % |
| Load error | fast, 0.1 mA to 5 mA, worse supply end | -0.87 (ff_hot) | -0.54 | -0.43 (ss_cold) | % |
| Load error | retention, 1 uA to 200 uA, as above | -1.38 (ff_hot) | -0.42 | -0.42 (tt) | % |
| Worst static error, sum of the parts | fast | 1.50 (ss_cold) | 1.86 | 2.40 (ff_hot) | % |
| Worst static error, sum of the parts | retention | 1.62 (tt) | 1.62 | 3.54 (ff_hot) | % |
| Average supply current, load included | 1000 wakes a second, 1 % duty cycle: fast start at 5 mA, 5 us RX at 5 mA, retention at 1 uA | 35.7 (ff_hot) | 37.4 | 39.7 (ss_cold) | uA |
| Start-up time, model | fast, 5 mA | 1.88 (ff_hot) | 2.29 | 2.75 (ss_cold) | us |
| Start-up time, model against transistors | fast, 5 mA, row model_startup (at most 20 %) | 0.8 (ff_hot) | 2.1 | 10.2 (ss_cold) | % |

The noise is the regulator's own, from `.noise` runs with an ideal load, and does not include noise on VREF or IBIAS. At ss_cold in fast mode 63 % of it comes from the gate floor's mirror, which holds the gate there. The static error's parts are each a worst case, and their sum reads above the transistors' regulation rows, which take line and load together. At ss_cold the model approaches the end of the ramp more slowly than the transistors, so it settles 0.26 us later there, 10.2 % against the row's 20 % (`doc/model.md`). The wake profile's current is almost all the RX load (5 mA for 7.3 us of each millisecond). Without the load the regulator itself averages about 1 uA, most of it fast-mode quiescent current during the start and RX.

## Typical curves

Every plot is made by `make plots` (`python3 doc/plots.py`), which runs the command named in its title with the core extracted and the other blocks as schematics.

![Load regulation](regulation.png)

VOUT against load in each mode at the three corners, at both supply ends (regulation bench, load set by a 1:1 NMOS mirror).

![Supply rejection](psrr.png)

Rejection from VIN to VOUT in fast mode at 5 mA at the three corners (psrr bench), with 100 kHz marked.

![Load step](load_step.png)

VOUT for a 0.1 mA to 2 mA step at 20 us and the release at 40 us, both with 1 us edges, at the three corners (load_step bench).

![Loop gain](loop_tt.png)

Return ratio at the active pass gate at each mode's load ends at tt (stability bench).

![Start-up](startup.png)

VOUT after EN at 5 mA in fast mode at the three corners, transistors (solid) and model (dashed) (model bench, from its parameters.json).

![Wake cycle](wake_tt.png)

VOUT and supply current over a wake cycle at tt, with a fast start, MODE edges, a retention release and power-down (wake bench).

![Core layout](layout.png)

Layout of the core, drawn from the GDS by `layout/plot.py`.
