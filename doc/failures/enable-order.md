# VOUT overshot to 1.86 V at start-up at ff_hot

**Seen.** In the first release, a fast start at 5 mA at ff_hot reached 1.86 V within 40 ns of EN rising, against the 1.32 V limit of startup_peak (`signoff run signoff/pandrop.toml`, startup testbench, schematic). The pending list blamed the top of the gate range, which was wrong.

**Cause.** The mirror load's source switch closed with EN and dragged x, the load diode and the common source down by about 1 V in 10 ns. That edge kicked FB and VREF_SS below VSS through the pair's gate capacitance. At the same time the follower pulled the pass gate down to x + V_SG while its own source bias was still near VIN. At ff_hot the pass device turned fully on before the loop existed.

**Fix.** The bias bank now holds an enable ramp. One tail-bias unit charges a 0.5 pF MIM once PBIAS has arrived, so nothing starts before the bias does, even when IBIAS comes after EN. At about 0.5 V on the ramp a low-threshold inverter asserts READY, which releases the gate and x pull-ups, the follower drain switches and the soft-start. The ramp itself drives the gate of the mirror load's source switch, which closes over about a microsecond, so x comes down no faster than the loop follows. In power-down both followers' drains are open as well, which takes the 17 uA leak of the short fingers at ff_hot out of the power-down current.

| Start-up at 5 mA | First release | Now |
|---|---|---|
| tt, peak / time to 1 % | 1.19 V / 1.89 us | 1.19 V / 2.28 us |
| ff_hot, peak / time to 1 % | 1.86 V / 1.55 us | 1.21 V / 1.90 us |
| ff_hot, IBIAS 2 us after EN (listed case), peak / time to 1 % | not run | 1.21 V / 4.05 us |
| ss_cold, peak / time to 1 % | no start (dropout) | 1.21 V / 2.82 us |
| ff_hot, power-down current, larger of VOUT at 0 V and 1.2 V | 17.3 uA | 0.39 uA |

The figures of the last column come from `signoff run signoff/pandrop.toml` on the cells as committed (startup and quiescent testbenches, schematic). The ramp costs about 0.3 us of start-up time. The time of the late-bias case counts from EN, so it includes the 2 us wait for IBIAS.
