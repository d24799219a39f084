# Error amplifier sizing

This folder holds the record of `make size`, the search over the error amplifier and compensation sizes. The search is the AHQGA of `pandrop/ahqga.py`, run by `pandrop/size.py`. Each design is measured by `pandrop/amp_eval.py` and scored by `pandrop/fitness.py`.

## Evaluation

Every design is written into sized copies of `error_amp` and `pass_stage`. The bias bank, divider, soft-start, output capacitor and pass device come from `cells/` unchanged. Two ngspice runs, one thread each, measure it:

- At tt (1.8 V, 27 C) with four loads: fast mode at 0.1 mA and 5 mA, retention at 1 uA and 200 uA. Each load gets an operating point and four AC sweeps from 10 Hz to 1 GHz. Two sweeps break the loop at the pass gate, as `benches/stability.sp` does, and give the phase margin at every 0 dB crossing. The other two break it at INN, and the first crossing there is the unity-gain frequency (UGB). Itotal is the supply current less the load current.
- At ff_hot (1.98 V, 85 C) with the lightest load of each mode, where the pass gate sits at the top of its range. Only the operating point is taken.

A device counts as saturated when |V_DS| > |V_DSAT| at the operating point. We check XMT, XMN, XMP, XML1, XML2, XMF, XFA, XFB and the pass device. XFB is checked only in fast mode, because MODE opens its drain in retention. The switches XMS and XMM work in triode and the pull-ups XPX and XPG are off, so they are left out.

The INN break uses the same two-run probe as the pass gate. A plain series injection at INN reads the crossover up to 7 % off with the 120 um pair, because the pair's gate capacitance is no longer small against the 0.25 pF feed-forward capacitor on FB.

## Variables

| Variable | Devices | Range | Scale | Bits |
|---|---|---|---|---|
| pair_w_um | XMN, XMP width | 30 um to 480 um | log | 7 |
| pair_l_um | XMN, XMP length | 0.18 um to 0.5 um | linear | 6 |
| load_w_um | XML1, XML2 width | 2.5 um to 40 um | log | 7 |
| load_l_um | XML1, XML2 length | 0.5 um to 8 um | log | 7 |
| follower_w_um | XFA, XFB finger width, l = 0.15 um | 4 um to 64 um | log | 7 |
| follower_units | XMF count | 30 to 55 | linear | 6 |
| tail_units | XMT count | 6 to 15 | linear | 6 |
| cc_pf | XCC, square cap_mim_m3_1 | 1 pF to 4 pF | linear | 7 |
| rz_kohm | XRZ, res_high_po w = 0.69 um | 0.5 kOhm to 5 kOhm | log | 7 |

Widths and lengths are drawn on a 0.01 um grid and counts are rounded to whole units. The MIM side is found from 2.0 fF/um2 of area plus 0.151 fF/um of edge, and the resistor length from 410 Ohm of heads plus 325 Ohm per square. Both fits agree with ngspice at tt within 0.1 % over the ranges above, before rounding to the grid. Below about 760 Ohm a single resistor would need a body shorter than 0.5 um, so Rz is built from two longer units in parallel there.

## Settings and record

The run used a population of 16, 100 generations, a crossover rate of 0.8, a mutation rate of 0.05, dtheta0 = 0.005 pi, tournaments of 2, seed 1 and 8 workers.

| File | Contents |
|---|---|
| settings.json | settings, variables, start and end time, mean evaluation time |
| history.csv | one row per generation with the best so far, the best, mean and worst fitness, the zero count by reason and the time |
| evaluations.csv | every design with its values, fitness, reason and evaluation time |
| best.json | the best design with its genes and per-mode figures |

## This run

The command was `make size`, which runs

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
