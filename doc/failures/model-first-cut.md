# Model: ramp fitted on the wrong load, line and load read through end-point gains, and the floor's hold

## Start-up

The first start-up model fitted the soft-start's time constant on the gate release run, where FB is held at VSS so that the pair steers fully. The ramp then carries the INP gate of a pair that is off on that side, and the fit gave 0.527 us at tt, against about 0.45 us for VREF_SS in the regulator's own start-up. The model settled at 2.91 us at tt against the transistors' 2.63 us (10.5 %, `signoff sim signoff/pandrop.toml model --corner tt`, core extracted).

The fix is a ramp run of its own, in which FB follows VREF_SS as the tracking loop holds it, so that the pair stays balanced. The fit now takes the ramp's start as well as its time constant, because the fitted ramp starts 0.08 us to 0.12 us after READY. The same run gave 0.98 % at tt, and the model now reads 1.3 %, 11.6 % and 0.5 % at tt, ss_cold and ff_hot.

## Static output

The first line and load errors took delta_x / (beta A1), with A1 the harmonic mean of the first-stage gains at the two ends of each step of X. Over the load range there are only two points, and at ff_hot one of them sits near the top of X's range, where A1 is 10 against 50 at the other end. The harmonic mean weighted the low gain over the whole span, and the worst static error at ff_hot read 6.0 % in fast mode and 7.6 % in retention, against 2.14 % and 2.79 % from the regulation testbench (`signoff sim signoff/pandrop.toml model`, all three corners).

The gain falls sharply only close to the ends of the range, so the fix reads the input on the first stage's DC transfer curve at both values of X, which is the integral of dx / (beta A1(x)) with the gain at every point. The transfer curve is taken at each load end's tail current, because the sense current raises the fast tail with the load. The worst static errors at ff_hot are now 3.33 % and 3.41 %, above the testbench because line and load are added as separate worst cases.

## The gate floor's hold

At ss_cold the transistors overshoot the ramp after the gate floor has brought the gate down, because the floor's filtered mirror keeps pulling after VOUT has caught up. We tried to give the model this hold, letting the gate rise out of the floor's range only as fast as an exponential with the time constant of the floor's approach in the release run (1.69 us at tt, 1.34 us at ss_cold). With the fast fall and the slow rise the model's loop went into a relaxation oscillation of a few hundred millivolts at tt and did not settle within 12 us, so the hold was taken out again. The model therefore settles later than the transistors at ss_cold (11.7 % with the core extracted).
