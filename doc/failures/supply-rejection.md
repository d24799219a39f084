# Supply rejection at 100 kHz falls short

**Seen.** 24.0 dB at 100 kHz in fast mode at 5 mA against the specification's 26 dB (`signoff sim signoff/pandrop.toml psrr --corner tt`, schematic). The response is flat at 29.6 dB up to about 30 kHz and then falls at close to 20 dB per decade (16.7 dB at 300 kHz).

**Cause.** The pass gate is referred to VSS through the follower and the NMOS load, so a step on VIN is a step in V_SG of the pass device. The low-frequency rejection is then about beta A1 (A1 is 37 dB at tt), and above the corner it follows the outer loop gain, whose crossover at 5 mA is near 2 MHz. Meeting 26 dB needs roughly 10 dB more first-stage gain and a 25 % higher crossover together. A higher crossover costs margin at 0.1 mA, where the output pole is about 4 MHz whatever the pass width, because the pass device is in weak inversion there.

The attempts below were made before the output clamp was added; with it the same run gives 24.1 dB.

**Attempts.** At tt, each with the stability and regulation rows rechecked:

| Change | Rejection at 100 kHz | Worst margin | Worst static error |
|---|---|---|---|
| as built (pair l = 0.5, load l = 2, Cc = 2.5 pF) | 24.0 dB | 47.7 deg | 1.60 % |
| Cc = 2.0 pF | 25.0 dB | 44.7 deg | |
| load l = 4, Cc = 2.2 pF | 25.2 dB | 45.2 deg | 1.74 % |
| load l = 4, tail 12 uA | 25.6 dB | 44.4 deg | 1.93 % |
| pair l = 0.7, w = 180 | 23.8 dB | 48.9 deg | 1.48 % |
| 0.05 pF to 0.13 pF from VIN to X | 24.0 dB | 47.3 deg | 1.60 % |

**Status.** Open and on the pending list. A pair long enough for the gain (l = 1 um, gm/gds near 390) leaves the tail no headroom at 1.62 V.

**Fix.** A 1:400 sense device beside the fast pass device now feeds its drain current into the pair's common source, so the tail grows with the load (about 12 uA more at 5 mA), and the soft-start has half the resistance behind twice the capacitance, which keeps VREF_SS stiffer at mid frequencies. At tt with the hand sizes the sense device gave 26.8 dB and the stiffer soft-start 28.5 dB. With the searched amplifier and the raised gate floor level the row is met at every corner: 31.3 dB at tt, 30.6 dB at ss_cold and 27.2 dB at ff_hot (`signoff run signoff/pandrop.toml`, psrr testbench, schematic). Rejection at 1 MHz, a stretch row, is 17.0 dB, 8.6 dB and 15.4 dB in the same run.
