# Behavioural model

The model in `pandrop/model.py` gives the figures that CI is too short to simulate on the transistors (output noise, the static error's parts, the average current of a wake profile), and one figure, the start-up time, that is checked against them. It has no parameters of its own. The `model` testbench (`benches/model.py`, a command bench in `signoff/pandrop.toml`) simulates the blocks at the corner that signoff gives it, on the same netlist as every other testbench (the core extracted, the other blocks as schematics), writes what it measured to `parameters.json` in its run folder, and then evaluates the model from that file alone. Nothing is carried from one run or corner to the next.

## Start-up

A fast start at 5 mA has three phases on the transistors. EN brings the bias up, and the core's ramp raises READY about 0.45 us later. READY releases the soft-start, whose reference VREF_SS rises as a first-order ramp, and lets the gates go. The follower then pulls the fast gate down, and once the pass device carries more than the load, VOUT rises and tracks VREF_SS / beta through the loop. At ss_cold the follower alone cannot take the gate low enough for 5 mA, so VOUT waits until the gate floor has pulled the gate down (about 0.5 us more) and then catches up with the ramp.

The model follows the same order, with each piece from a block run. The first stage integrates the error on Cc, and Cc couples VOUT's own moves onto X, so the loop's tracking and its wind-up while the gate is still on its way down come out of the equations rather than from a fitted lag.

| Piece | Equation | Block run |
|---|---|---|
| ramp | VREF_SS = V_final (1 - exp(-(t - t0) / tau)) | soft-start loaded by the core's INP gate, FB held equal to VREF_SS; t0 and tau fitted from 20 % to 95 % of the ramp |
| target | (VREF_SS - V_d) / beta | V_d, the input that holds the loop at 5 mA, from the static output below |
| first stage | dX/dt = dV/dt - (beta gm1 / Cc)(target - V), X within x_low to x_high, parked at the top until READY | gm1 and X's range from the accuracy runs, Cc from a 1 MHz AC run of the Miller capacitor as drawn in the netlist |
| gate | V_gate = max(G(X), V_gate,low(t - t_ready)) | G, the static gate against X (follower and gate floor), from the open-loop transfer run; V_gate,low from soft-start, core and pass stage with VOUT at 0 V and FB at VSS, so that the pair steers fully and the gate falls as fast as the follower and then the floor take it (its fall rate from 0.1 V to 0.5 V below VIN is printed as gate_slew) |
| output | Cout dV/dt = I_pass(VIN - V_gate) - I_load - V / R_div | DC sweep of the fast pass device's V_SG at VOUT = 1.2 V (its gm at 5 mA is printed as pass_gm_5ma); beta, R_div and Cout from the accuracy runs |

The loop through G and the pass device is far faster than the ramp, so each 1 ns step is backward Euler with the pass current linearised in X.

The time to within 1 % is the last time that the model's VOUT is outside 1 % of its final value, counted from the 50 % point of EN as the startup testbench counts it. The same command then runs the transistor start-up with the startup testbench's own elements and prints `startup_error_pct`, the difference between the two times over the transistors' time.

| Corner | Model (us) | Transistors (us) | startup_error_pct |
|---|---|---|---|
| tt | 2.289 | 2.241 | 2.1 |
| ss_cold | 2.747 | 2.492 | 10.2 |
| ff_hot | 1.875 | 1.860 | 0.8 |

The model reads slow at ss_cold. On the transistors VOUT rises from about 1.4 us to 2.0 us after EN, reaching 1.189 V at 2.0 us, dips to 1.175 V and then enters its 1 % band from below. The model rises at about the same time but approaches the end more slowly (1.148 V against the transistors' 1.176 V at 2.2 us), so it enters the band 0.26 us later. Its first stage is linear, while the core's slew assist pulls X down with up to about 9 uA while FB is far below INP, which the model leaves out; no run has separated that from the model's other simplifications. With the core's schematic in place of its extraction, the transistors settle at ss_cold in 2.45 us and the model misses by 7.6 % there (`signoff sim signoff/pandrop.toml model --corner ss_cold --schematic`). The trajectories are in the datasheet's start-up plot.

## Static output

The output error has three parts in each mode: the offset of the pair and the mirror load, the move of X over the line range, and the move of X over the load range. X must move with line and load, because the gate, one follower's V_SG above X, must follow VIN and the pass device's V_SG.

| Part | Equation | Block run |
|---|---|---|
| offset | 3 sigma_in / beta, sigma_in = sqrt(sigma_pair^2 + sigma_mirror^2) | 300 seeded samples of one finger of the pair and of the mirror load with the kit's mismatch models, diode-connected at half the light-load tail, scaled by 1 / sqrt(fingers); the mirror's share is referred to the input by gm_n / gm_p |
| X at each point | as the loop sets it | the regulator at 1.62 V to 1.98 V in 90 mV steps and at both load ends of each mode, DC |
| line and load | -(V_d(x_2) - V_d(x_1)) / beta, the integral of dx / (beta A1(x)) | the first stage's DC transfer X(V_d), loop open and VOUT held, with each load end's sense current in the tail |

Reading the input on the transfer curve rather than dividing by one gain matters near the ends of X's range, where the gain falls. The worst static error of a mode is |line| + |load| + |divider ratio| + 3 sigma. The offset's source is the kit's own mismatch models, and the regulation testbench's 30 mismatch samples in `signoff run` (core extracted) give sigma(VOUT) of 1.94 mV to 2.0 mV at light load at tt against the model's 1.87 mV.

## Output noise

The noise runs are `.noise` analyses of the whole regulator at VOUT, in fast mode at 5 mA and in retention at 200 uA, from 10 Hz to 100 MHz at 20 points a decade. ngspice refuses `.noise` with KLU, so the decks set `.options sparse` and the testbench checks the log for the Sparse solver. The load is an ideal current sink, so the figure is the regulator's own noise and that of its source resistances. Before the regulator is run, one 30 kOhm unit of res_high_po must give sqrt(4kTR) within 3 % at the corner's temperature, because a kit resistor that makes no noise would pass unseen.

The output noise is v_rms = sqrt(integral of S(f)^2 df) from 100 Hz to 10 MHz, by the trapezoid rule on S^2. Each device's share is its band power over the output's, and the shares must add up to the output within 1 %. Fingers of one transistor are joined, because the extracted core has one device for each finger.

## Wake profile

The average current of a wake profile is I_avg = [I_pd (T - t_awake) + (I_q,fast + I_rx)(t_start + t_rx) + Cout V_out + (I_q,ret + I_ret) t_ret] / T, with the block currents of each mode from short transients of the regulator at both load ends (linear between them), the power-down leakage of the corner (EN low, VOUT held at 0 V and at 1.2 V, the worse), and t_start from the model's start-up. The datasheet's profile wakes 1000 times a second for 10 us (1 % duty cycle): a fast start with 5 mA applied, 5 us of receive at 5 mA, and retention at 1 uA for the rest.

## Figures

All from the model testbench in one `signoff run signoff/pandrop.toml` (three corners, core extracted, other blocks as schematics).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Start-up, model (us) | 2.289 | 2.747 | 1.875 |
| Offset, 3 sigma, fast / retention (%) | 0.47 / 0.46 | 0.47 / 0.47 | 0.46 / 0.45 |
| Line error, fast / retention (%) | 0.85 / 0.74 | 0.60 / 1.13 | 1.07 / 1.71 |
| Load error, fast / retention (%) | -0.54 / -0.42 | -0.43 / -0.83 | -0.87 / -1.38 |
| Worst static error, fast / retention (%) | 1.86 / 1.62 | 1.50 / 2.42 | 2.40 / 3.54 |
| Output noise, 100 Hz to 10 MHz, fast / retention (uV rms) | 226 / 138 | 441 / 129 | 256 / 155 |
| Power-down leakage (uA) | 0.002 | 0.001 | 0.39 |
| Wake profile average (uA) | 37.4 | 39.7 | 35.7 |

The worst static errors are sums of worst cases and read above the regulation testbench (2.14 % and 2.83 % at ff_hot without mismatch, 2.63 % and 3.55 % with it), because line and load do not reach their worst at the same point. The model's static map covers the specified fast range from 0.1 mA; below it the keeper holds the pass current, which the model does not describe.

In fast mode at tt and ff_hot the noise is shared by the core (about 55 %, led by the fast follower's bias segment, PFOL, and the mirror load) and the divider (about 40 %, 2 % for each of its twenty units). In retention the core gives 94 %, led by the mirror load and the retention follower's bias diode (PRET). At ss_cold in fast mode one device gives 63 %: the gate floor's diode (core/x21 in this extraction, the DA node), whose share is largest from 1 MHz to 30 MHz. The floor holds the gate at ss_cold and 5 mA, so its mirror is inside the loop there, and its noise reaches VOUT above the loop's bandwidth. The output density is about 140 nV/sqrt(Hz) from 100 kHz to 1 MHz and still about 115 nV/sqrt(Hz) at 30 MHz, outside the counted band.

## Planted fault

`tests/faults/soft_start_extra_unit.patch` adds a fifth unit to the soft-start's resistor string, a slip of one copied line. The ramp's time constant grows by a quarter. On the committed cells the transistors' start-up at ss_cold moves from 2.49 us to 3.14 us and the model's from 2.75 us to 3.27 us, both from `signoff sim` runs of the startup and model testbenches at ss_cold on a copy with the patch applied, so the row startup_time fails with the patch and the model follows it within 4.1 %.
