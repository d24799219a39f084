# Behavioural model

The model in `pandrop/model.py` gives the figures that CI is too short to simulate on the transistors, and one figure, the start-up time, that is checked against them. It has no parameters of its own. The `model` testbench (`benches/model.py`, a command bench in `signoff/pandrop.toml`) simulates the blocks at the corner that signoff gives it, on the same netlist as every other testbench (the core extracted, the other blocks as schematics), writes what it measured to `parameters.json` in its run folder, and then evaluates the model from that file alone. Nothing is carried from one run or corner to the next.

## Start-up

A fast start at 5 mA has three phases on the transistors. EN brings the bias up, and the core's ramp raises READY about 0.45 us later. READY releases the soft-start, whose reference VREF_SS rises as a first-order ramp, and lets the gates go. The follower then pulls the fast gate down, and once the pass device carries more than the load, VOUT rises and tracks VREF_SS / beta through the loop. At ss_cold the follower alone cannot take the gate low enough for 5 mA, so VOUT waits until the gate floor has pulled the gate down (about 1 us more) and then catches up with the ramp.

The model follows the same order, with each piece from a block run:

| Piece | Equation | Block run |
|---|---|---|
| ramp | VREF_SS = V_final (1 - exp(-(t - t0) / tau)) | soft-start loaded by the core's INP gate, FB held equal to VREF_SS; t0 and tau fitted from 20 % to 95 % of the ramp |
| gate | V_gate,low(t - t_ready), as recorded | soft-start, core and pass stage with VOUT at 0 V and FB at VSS, so the pair steers fully and the gate falls as fast as the follower and then the floor take it |
| pass current | I_max(t) = I_pass(VIN - V_gate,low) | DC sweep of the fast pass device's V_SG at VOUT = 1.2 V |
| loop | tau_loop = Cc / (beta gm1) | gm1 in fast mode with the 5 mA sense current in the tail (AC run of the core with X shorted at 1 kHz), Cc from a 1 MHz AC run of the Miller capacitor as drawn in the netlist |
| output | dV/dt = (VREF_SS / beta - V) / tau_loop, bounded by (I_max - I_load - V / R_div) / Cout above and by -(I_load + V / R_div) / Cout below | beta and R_div from a DC run of the divider, Cout from a 1 MHz AC run of the output MIM |

The time to within 1 % is the last time that the model's VOUT is outside 1 % of its final value, counted from the 50 % point of EN as the startup testbench counts it.

The same command then runs the transistor start-up with the startup testbench's conditions and prints `startup_error_pct`, the difference between the two times over the transistors' time.

| Corner | Model (us) | Transistors (us) | startup_error_pct |
|---|---|---|---|
| tt | 2.657 | 2.631 | 0.98 |
| ss_cold | 3.191 | 2.875 | 10.97 |
| ff_hot | 2.183 | 2.174 | 0.42 |

These come from `signoff sim signoff/pandrop.toml model` (all three corners, core extracted).

The model reads slow at ss_cold because it settles on VREF / beta, while the transistors settle on their own output, which sits 0.9 % lower there, so the transistors' 1 % band is reached earlier on the way up. The model has no overshoot. On the transistors the catch-up at ss_cold overshoots by 15 mV and the jump at ff_hot lands above the ramp, which the first-order tracking cannot show.

## Planted fault

`tests/faults/soft_start_extra_unit.patch` adds a sixth unit to the soft-start's resistor string, a slip of one copied line. The ramp's time constant grows by a fifth, the model's start-up at ss_cold moves from 3.19 us to 3.71 us with the transistors' from 2.88 us to 3.41 us, and the row startup_time catches it at ss_cold. Both figures come from `signoff sim` runs of the startup and model testbenches at ss_cold on a copy with the patch applied.
