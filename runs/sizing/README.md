# Error amplifier sizing

This folder holds the record of `make size`, the search over the error amplifier and compensation sizes. The search is the AHQGA of `pandrop/ahqga.py`, run by `pandrop/size.py`. Each design is measured by `pandrop/amp_eval.py` and scored by `pandrop/fitness.py`.

## Evaluation

Every design is written into sized copies of `error_amp` and `pass_stage`. The bias bank, core, divider, soft-start, output capacitor and both pass devices come from `cells/` unchanged, and devices the search does not size (switches, pull-ups, the clamp and any later pull-down) are copied as they are. The amplifier is found through the hierarchy, as `Xamp` inside `Xcore`, and the pass stage as `Xpass`. Two ngspice runs, one thread each, measure the design:

- At tt (1.8 V, 27 C) with four loads: fast mode at 0.1 mA and 5 mA, retention at 1 uA and 200 uA. Each load gets an operating point and four AC sweeps from 10 Hz to 1 GHz. Two sweeps break the loop at the active gate of the mode (FAST_AMP to FAST_PASS in fast mode, RET_AMP to RET_PASS in retention), as the stability testbench does, and give the phase margin at every 0 dB crossing. The other gate's break stays a plain wire. The other two sweeps break the loop at INN, and the first crossing there is the unity-gain frequency (UGB). Itotal is the supply current less the load current.
- At ff_hot (1.98 V, 85 C) with the lightest load of each mode, where each gate sits at the top of its range. Only the operating point is taken.

We cut INN where it leaves `core` in `pandrop_loop`, following the amplifier's INN port up through the core's ports, so the break also opens the clamp comparator's FB input. The comparator is off in regulation, so this does not change the loop. The INN break uses the same two-run probe as the gates, because a plain series injection at INN reads the crossover up to 7 % off with a wide pair, whose gate capacitance is no longer small against the 0.25 pF feed-forward capacitor on FB.

A device counts as saturated when |V_DS| > |V_DSAT| at the operating point. Each device is checked in the mode in which it amplifies:

| Devices | Fast | Retention |
|---|---|---|
| Tail XMT, pair XMN and XMP, load XML1 and XML2 | yes | yes |
| Fast follower XFF and its source XMF | yes | no |
| Retention follower XFR and its source XMR | no | yes |
| Fast pass device XMP (pass_stage) | yes | no |
| Retention pass device XMR (pass_stage) | no | yes |

In the other mode a follower's drain switch is open and its gate is parked at VIN, so it carries nothing. The switches XMS, XMM and XMMR work in triode and the pull-ups are off, so they are left out, as are the load sense XMSN and the clamp.

The fitness is zero for a device out of saturation at any checked point, a crossing below 45 degrees, or f_u below 2.3 MHz at 5 mA, and also for a point whose Itotal at tt exceeds its mode's quiescent limit (120 uA fast, 8 uA retention). The last condition came in after a first run on this topology, whose best design drew 122.5 uA at 5 mA because the merit only divides by the current.

Note that the search sees neither the bottom of the gate range (ss_cold at 1.62 V) nor the handover between the paths at 150 uA. The retention follower sets both: at 20 fingers and l = 0.30 um the regulator drops out at ss_cold with 200 uA in retention (1.087 V), and the follower sizes move the retention gate level away from the fast one. A design from the search must therefore be checked on the regulation and wake testbenches before it is typed into the cells.

## Variables

| Variable | Devices | Range | Scale | Bits |
|---|---|---|---|---|
| pair_w_um | XMN, XMP width | 30 um to 480 um | log | 7 |
| pair_l_um | XMN, XMP length | 0.18 um to 0.5 um | linear | 6 |
| load_w_um | XML1, XML2 width | 2.5 um to 40 um | log | 7 |
| load_l_um | XML1, XML2 length | 0.5 um to 8 um | log | 7 |
| follower_w_um | XFF finger width, 40 fingers at l = 0.15 um | 4 um to 32 um | log | 7 |
| follower_units | XMF count, 2 uA each in fast mode | 30 to 48 | linear | 6 |
| tail_units | XMT count, 1 uA each in fast mode | 6 to 15 | linear | 6 |
| cc_pf | XCC, square cap_mim_m3_1 | 1 pF to 4 pF | linear | 7 |
| rz_kohm | XRZ, res_high_po w = 0.69 um | 0.5 kOhm to 5 kOhm | log | 7 |
| retention_follower_fingers | XFR count, w = 16 um | 20 to 40 | linear | 5 |
| retention_follower_l_um | XFR length | 0.20 um to 0.25 um | linear | 4 |
| retention_follower_units | XMR count, 50 nA each | 30 to 60 | linear | 6 |

The bounds come from the gm/ID tables of `doc/sizing.md` and from single evaluations of the hand sizes with one variable moved to its bound (tt unless named).

- The pair stays in weak inversion, where pfet_01v8 tops out near 15 /V to 17 /V. Four times narrower than the present 120 um raises V_SG by about n V_T ln 4 (50 mV) and eats half the tail's 0.1 V at 1.62 V, and four times wider only adds gate capacitance at INN and INP. Its length stops at 0.5 um, above which the threshold climbs (1.043 V at ss and 0 C, 1.076 V at l = 1 um) without much more gain, and at 0.18 um, below which the threshold rolls off.
- The load is kept at least as long as the pair, because its output conductance adds to the pair's at x and the accuracy budget needs 40 dB of first-stage gain. At 40 um by 8 um the two load gates (about 5 pF of oxide) bring the mirror pole to within a few times the fast crossover, so the length stops at 8 um. The widths give x0 room of about a factor of 4 in current density either side of the present 10 um.
- A wider fast follower lowers its V_SG, and with it the top of the fast gate range. At 28 um the pair's X side has 63 mV of V_DS against 64 mV of V_DSAT at ff_hot and 0.1 mA, so the range stops at 32 um. At 4 um x at 5 mA falls from 0.33 V to 0.24 V, which the class-AB pull-down must then make up at ss_cold.
- Each follower source unit adds 2 uA in fast mode. At 48 units the fast current at 5 mA reaches 120.0 uA, the specification's limit (114.0 uA at 45). At 30 units the inner loop keeps 42 degrees at 5 mA, which the margin limit rejects.
- The tail sets f_u = beta gm1 / (2 pi Cc) together with Cc. Over 6 to 15 units and 1 pF to 4 pF the ratio of tail to Cc, and with it f_u, runs from 0.37 to 3.7 times that of the hand sizes, so both the 2.3 MHz floor at 5 mA and the margin at 0.1 mA lie inside the range.
- Rz must stay above 1/gm_pass at 0.1 mA (about 400 Ohm) for a left half-plane zero. beta gm1 Rz reaches 0.5 near 3.6 kOhm at 5 mA (weak inversion estimate), where the load sense doubles the tail, so 5 kOhm lets the search find the second crossing.
- The retention follower needs a large V_SG at ff_hot for the ceiling and a small one at ss_cold for the floor. At l = 0.18 um the pair's X side leaves saturation at ff_hot and 1 uA (gate 1.52 V, VOUT 1.254 V), which the fitness rejects. At l = 0.30 um and 40 fingers VOUT is 1.173 V at ss_cold and 200 uA, and at 0.35 um even 40 fingers leave 1.116 V, and at 20 fingers and 0.30 um it drops out (1.087 V). The search does not look at ss_cold, so we keep the length between 0.20 um and 0.25 um and the fingers at 20 or more, where the hand sizes (20 fingers at 0.25 um) hold 1.174 V at ss_cold and 200 uA. Fewer fingers raise V_SG in the same way: 10 fingers gave 1.154 V at ss_cold and 15 gave 1.177 V. More fingers load x in both modes through the follower's gate, so the fast margin at 0.1 mA falls from 45.2 to 42.8 degrees at 40 fingers, and the search sees that cost.
- The retention follower's current sets its gate pole p3 = gm / (2 pi C_gate), with gm = I / (n V_T) in weak inversion. At 30 units (1.5 uA) the margin at 200 uA falls from 49.0 to 47.5 degrees, and at 60 units (3 uA) the retention current reaches 7.16 uA at tt against the 8 uA of the specification. In fast mode the retention gate is parked at VIN, so these units cost no fast current.

Widths and lengths are drawn on a 0.01 um grid and counts are rounded to whole units. The MIM side is found from 2.0 fF/um2 of area plus 0.151 fF/um of edge, and the resistor length from 410 Ohm of heads plus 325 Ohm per square. Both fits agree with ngspice at tt within 0.1 % over the ranges above, before rounding to the grid. Below about 760 Ohm a single resistor would need a body shorter than 0.5 um, so Rz is built from two longer units in parallel there.

## Hand sizes

Before this run the cells held hand sizes (pair 120 um by 0.5 um, load 10 um by 2 um, 16 um fast fingers, 45 follower units, 2.47 pF, 1.0 kOhm, 20 retention fingers at 0.25 um and 45 retention units). With 10 tail units and before the gate floor they scored 0.578 on this evaluation. The floor's 1 pF gate Miller capacitor then took the fast margin at 0.1 mA below 45 degrees at tt, and 8 tail units brought it back to 47.5 degrees (`signoff sim signoff/pandrop.toml stability --corner tt --samples 0`, schematic).

## Settings and record

The run used a population of 16, 100 generations, a crossover rate of 0.8, a mutation rate of 0.05, dtheta0 = 0.005 pi, tournaments of 2, seed 1 and 6 workers.

| File | Contents |
|---|---|
| settings.json | settings, variables, start and end time, mean evaluation time |
| history.csv | one row per generation with the best so far, the best, mean and worst fitness, the zero count by reason and the time |
| evaluations.csv | every design with its values, fitness, reason and evaluation time |
| best.json | the best design with its genes and per-mode figures |

## This run

The command was `make size WORKERS=6`, which runs

    python3 -m pandrop.size --workers 6 --population 16 --generations 100 --seed 1 --record runs/sizing

It started from the cells of commit 383a28e, read once when the search started. All 100 generations ran, 1600 evaluations in 35 min of wall time, with none failing. One evaluation took 6.8 s on average with six running at once.

Three designs scored above zero, the first in generation 83. The zero counts by reason over the whole run are:

| Reason | Designs |
|---|---|
| saturation, the pair's X side or a follower at ff_hot and 1.98 V (1183 at 0.1 mA fast, 803 at 1 uA retention, many at both) | 1304 |
| phase margin below 45 degrees | 282 |
| current above the quiescent limit | 11 |

The saturation checks at the top of the gate range reject most of the space: any pair narrower or shorter than the best, or a wider fast finger, lets x run into the common source at ff_hot. The best design has a fitness of 0.357, from generation 100 (index 99 of the record), and it is the one typed into `cells/error_amp.spice` and `cells/pass_stage.spice`, each device with this run named beside it:

| Variable | Value | Drawn as |
|---|---|---|
| pair_w_um, pair_l_um | 234.9, 0.485 | w = 234.86, l = 0.48 |
| load_w_um, load_l_um | 27.68, 4.655 | w = 27.68, l = 4.65 |
| follower_w_um | 8.445 | 40 fingers of w = 8.45 |
| follower_units, tail_units | 42.09, 10.36 | m = 42, m = 10 |
| cc_pf | 3.672 | 42.7 um square |
| rz_kohm | 0.873 | l = 0.74 (the default of rz_l) |
| retention_follower_fingers, retention_follower_l_um | 39.38, 0.244 | m = 39, l = 0.24 |
| retention_follower_units | 50.16 | m = 50 |

| Point | UGB | Worst crossing at the gate | Itotal | Merit |
|---|---|---|---|---|
| fast, 0.1 mA | 1.27 MHz | 47.5 deg | 103.9 uA | 0.77 |
| fast, 5 mA | 2.68 MHz | 54.2 deg | 114.6 uA | 1.88 |
| retention, 1 uA | 38.0 kHz | 65.1 deg | 7.50 uA | 0.63 |
| retention, 200 uA | 40.1 kHz | 49.1 deg | 7.50 uA | 0.36 |

The design scores below the first hand sizes (0.578), because it spends more current in retention for a lower UGB there, but those hand sizes are no longer feasible on this evaluation. The search does not see ss_cold, supply rejection or the MODE handover, so the design was checked on every testbench at the three corners by `signoff run signoff/pandrop.toml`, with the results in the README of the project.

Two earlier runs on this topology are not kept. The first, made before the current limit existed, picked a design that drew 122.5 uA at 5 mA, which led to the limit, and its record was overwritten by the second. The second, with the limit but before the gate floor's level was raised, lost the rows of its generations 31 to 100, because the working tree was stashed and restored while the search was still appending and those rows went to the replaced files. Its best design was the same as this run's.

## Run on the first-release topology

This run was made on the first-release topology, with one follower (XFA and XFB) and one pass device on a single gate, and with the nine variables of that evaluation (follower_units up to 55 and follower_w_um up to 64 um). It is kept as the record of that run. The command was `make size`, which runs

    python3 -m pandrop.size --workers 8 --population 16 --generations 100 --seed 1 --record runs/sizing

All 100 generations ran, 1600 evaluations in 715 s of wall time (11.9 min). A generation took 5.4 s to 8.9 s, and one evaluation took 3.1 s on average with eight running at once. The cells were those of commit 2ed0775, read once when the search started.

No design met the limits, so every fitness is zero:

| Reason | Designs |
|---|---|
| saturation at ff_hot_1v98_retention_1ua only | 260 |
| saturation at ff_hot_1v98_retention_1ua and ff_hot_1v98_fast_100ua | 1340 |
| phase margin, bandwidth or a failed simulation | 0 |

Note that the fitness looks at saturation first, so a design that fails there is never reported for its margin or bandwidth.

Every design fails at ff_hot, 1.98 V, retention and 1 uA. To carry no more than the 3.4 uA of load and divider there, the pass device needs V_SG below about 0.19 V, that is, a gate above about 1.79 V. The gate can rise no higher than V(INP) + V_SG(pair) + V_SG(follower). At the corner of the variable space that favours it (pair 30 um at l = 0.5 um, 15 tail units, 4 um follower fingers, 55 follower units) the gate stops at 1.756 V and VOUT rises to 1.52 V. The amplifier rails and XMP of the pair leaves saturation. No amplifier size inside these ranges closes the gap, which is the open gate-range problem of `doc/failures/gate-range-window.md`. The search will rank designs once the pass stage or the follower gives the gate more range.

Because nothing scored above zero, `best.json` holds the first design measured (generation 1, index 0). We list it only for reference:

| Variable | Value | Drawn as |
|---|---|---|
| pair_w_um, pair_l_um | 197.5, 0.455 | w = 197.49, l = 0.46 |
| load_w_um, load_l_um | 8.23, 1.51 | w = 8.23, l = 1.51 |
| follower_w_um | 44.3 | w = 44.29 |
| follower_units, tail_units | 54.6, 14.9 | m = 55, m = 15 |
| cc_pf | 3.98 | 44.44 um square |
| rz_kohm | 3.68 | l = 6.7 |

| Point | UGB | Crossings at the pass gate | Itotal | Merit |
|---|---|---|---|---|
| fast, 0.1 mA | 1.73 MHz | 2.96 MHz, 55.3 deg | 127.6 uA | 1.13 |
| fast, 5 mA | 2.16 MHz | 57.4 MHz, 1.2 deg | 128.5 uA | 0.021 |
| retention, 1 uA | 46.0 kHz | 91.4 kHz, 59.9 deg | 5.10 uA | 0.90 |
| retention, 200 uA | 52.4 kHz | 2.56 MHz, 68.5 deg | 5.12 uA | 1.50 |

Its fitness is zero. Both ff_hot checks fail: at 100 uA in fast mode XMP has 41 mV of V_DS against 65 mV of V_DSAT, and at 1 uA in retention XMP has none and the pass device 22 mV against 55 mV, with VOUT at 1.96 V. At tt it would also fail the margin limit at 5 mA.

The command and work folder in `settings.json` were written as absolute paths of the machine by this run. They were rewritten by hand as `python3 -m pandrop.size` and `build/sizing`, which `pandrop/size.py` now records itself; nothing else in the record was changed.
