"""Start-up block runs: soft-start ramp, gate release, pass device and Miller capacitor, and the transistors' own start-up."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pandrop import model, spice, waves  # noqa: E402

import startup_post  # noqa: E402

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

VREF = 0.6
LOAD = 5e-3
RECORD = 8e-6

# bench sources as in the start-up testbench
SOURCES = """
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
VBS vbs 0 {vdd}
IB vbs ibias PWL(0 10u)
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k
VENS ens 0 PWL(0 0 1u 0 1.01u {vdd})
REN ens en 1k
VMODES modes 0 {vdd}
RMODE modes mode 1k
"""

STARTUP_DECK = pathlib.Path(__file__).resolve().parent / "startup.sp"


# soft-start, core and pass stage with the top level's wire loads
CHAIN = """
Xss vin 0 vref ready vref_ss soft_start
Xcore vin 0 ibias en mode vref_ss fb x gate_fast gate_ret ovr sense ready keep core
Xpass vin 0 gate_fast gate_ret x vout ovr sense keep pass_stage
CWX x 0 20f
CWG gate_fast 0 100f
CWR gate_ret 0 100f
CWS vref_ss 0 20f
CWK keep 0 20f
"""


def ramp(session):
    """Soft-start loaded by the core, with FB following VREF_SS as a tracking loop holds it.

    The pair stays balanced, so the INP gate loads the ramp as it does in the
    regulator, and the pair's kick on the ramp when X comes down is left out.
    """
    body = SOURCES + CHAIN + """
VHOLD vout 0 1.2
EFB fb 0 vref_ss 0 1
""" + CONTROL + f"""
save v(en) v(ready) v(vref_ss)
tran 2n {RECORD}
wrdata ramp.txt v(en) v(ready) v(vref_ss)
.endc
"""
    return session.run("ramp", body, ["ramp.txt"])["ramp.txt"]


def release(session):
    """Soft-start, core and pass stage with VOUT held at 0 V and FB at VSS.

    The ramp carries the pair's INP gate as in the regulator. With FB held
    low the pair steers fully once the ramp moves, so the gate falls as fast
    as the follower and then the gate floor can take it: the most pass
    current that the loop could ask for at each moment after READY.
    """
    body = SOURCES + CHAIN + """
VHOLD vout 0 0
VFB fb 0 0
""" + CONTROL + f"""
save v(en) v(ready) v(gate_fast)
tran 2n {RECORD}
wrdata release.txt v(en) v(ready) v(gate_fast)
.endc
"""
    return session.run("release", body, ["release.txt"])["release.txt"]


def pass_device(session):
    """Fast pass device's current against V_SG, at VOUT = 1.2 V."""
    body = f"""
VSUP vin 0 {{vdd}}
VG gate 0 {{vdd}}
VOUT vout 0 1.2
VX x 0 0.3
VOVR ovr 0 0
VSENSE sense 0 1.2
VKEEP keep 0 1.2
Xpass vin 0 gate vin x vout ovr sense keep pass_stage
""" + CONTROL + f"""
dc VG {session.vdd} 0 -5m
let vsg = {session.vdd} - v(gate)
let current = i(VOUT)
wrdata pass.txt vsg current
.endc
"""
    return session.run("pass_device", body, ["pass.txt"])["pass.txt"]


def startup_elements():
    """The start-up testbench's elements, without its title, includes and control block."""
    lines = STARTUP_DECK.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise spice.SimulationError(f"{STARTUP_DECK}: no control block")
    elements = [line for line in lines[:lines.index(".control")] if not line.lower().startswith(".include")]
    if not any(line.startswith("XDUT") for line in elements):
        raise spice.SimulationError(f"{STARTUP_DECK}: no XDUT")
    return "\n".join(elements) + "\n"


def transistor_startup(session):
    """The start-up testbench's first run: EN rises with MODE high and 5 mA drawn."""
    body = startup_elements() + CONTROL + f"""
save v(vout) v(en)
tran 5n {RECORD}
wrdata start.txt v(vout) v(en)
.endc
"""
    return session.run("transistor_startup", body, ["start.txt"])["start.txt"]


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise waves.WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def fit_ramp(time, ramp, after, final):
    """Start t0 and tau of final * (1 - exp(-(t - t0) / tau)), fitted from 20 % to 95 %.

    ln(1 - v / final) = -(t - t0) / tau is a straight line in t; least squares.
    """
    points = [(t, math.log(1 - v / final)) for t, v in zip(time, ramp)
              if t > after and 0.2 * final < v < 0.95 * final]
    if len(points) < 5:
        raise waves.WaveError("too few samples on the soft-start ramp to fit its time constant")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((t - mean_t) * (y - mean_y) for t, y in points)
             / sum((t - mean_t) ** 2 for t, _ in points))
    if slope >= 0:
        raise waves.WaveError("the soft-start ramp does not rise")
    tau = -1 / slope
    return mean_t + mean_y * tau, tau


def run(session):
    table = ramp(session)
    time = waves.column(table, "time")
    enable = startup_post.enable_time(time, waves.column(table, "v(en)"))
    ready = crossing(time, waves.column(table, "v(ready)"), session.vdd / 2, True, enable)
    reference = waves.column(table, "v(vref_ss)")
    final = waves.mean(time, reference, RECORD - 0.5e-6, RECORD)
    if abs(final - VREF) > 0.02 * VREF:
        raise waves.WaveError(f"soft-start ends at {final:.4g} V, not near {VREF} V")
    start, tau = fit_ramp(time, reference, ready, final)

    table = release(session)
    time = waves.column(table, "time")
    released = crossing(time, waves.column(table, "v(ready)"), session.vdd / 2, True,
                        startup_post.enable_time(time, waves.column(table, "v(en)")))
    gate = waves.column(table, "v(gate_fast)")
    after = [(t - released, g) for t, g in zip(time, gate) if t >= released]

    pass_table = pass_device(session)
    vsg, current = (waves.column(pass_table, name) for name in ("vsg", "current"))
    miller = session.capacitance("miller_cap", spice.instance_line(session.netlist.read_text(), "XCC"))

    transistors = transistor_startup(session)
    switched = startup_post.enable_time(waves.column(transistors, "time"), waves.column(transistors, "v(en)"))
    return {
        "values": {
            "ready_delay": (ready - enable, "s"),
            "ramp_start": (start - enable, "s"),
            "ramp_tau": (tau, "s"),
            "ramp_final": (final, "V"),
            "miller_capacitance": (miller, "F"),
            "gate_slew": (gate_slew([t for t, _ in after], [g for _, g in after], session.vdd), "V/s"),
            "pass_gm_5ma": (pass_gm(vsg, current, LOAD), "S"),
            "startup_load": (LOAD, "A"),
            "supply": (session.vdd, "V"),
        },
        "curves": {
            "gate_release": {"time_s": [t for t, _ in after], "gate_V": [g for _, g in after]},
            "pass_fast": {"vsg_V": vsg, "current_A": current},
            "transistor_startup": {"time_s": [t - switched for t in waves.column(transistors, "time")],
                                   "vout_V": waves.column(transistors, "v(vout)")},
        },
    }


def gate_slew(time, gate, supply):
    """Fall rate of the gate between 0.1 V and 0.5 V below VIN after READY, in V/s."""
    start = crossing(time, gate, supply - 0.1, False)
    end = crossing(time, gate, supply - 0.5, False, start)
    return 0.4 / (end - start)


def pass_gm(vsg, current, load):
    """gm of the pass device at the given current, from the DC sweep by central difference."""
    order = sorted(zip(current, vsg))
    index = min(range(1, len(order) - 1), key=lambda k: abs(order[k][0] - load))
    (low_i, low_v), (high_i, high_v) = order[index - 1], order[index + 1]
    if high_v <= low_v:
        raise waves.WaveError("pass current does not rise with V_SG")
    return (high_i - low_i) / (high_v - low_v)


def figures(parameters, session):
    time, vout = parameters.curve("transistor_startup", "time_s", "vout_V")
    transistors = startup_post.settled("transistor start-up", time, vout, 0.0)
    if transistors is None:
        raise waves.WaveError("the transistors never regulate, so there is no start-up time to compare")
    trajectory = model.startup_trajectory(parameters)
    print(f"# start-up to within 1 %: model {trajectory.settle_s * 1e6:.3f} us, "
          f"transistors {transistors * 1e6:.3f} us; model peak {trajectory.peak_v:.4f} V")
    return [
        ("model_settle_us", trajectory.settle_s * 1e6),
        ("model_peak_v", trajectory.peak_v),
        ("transistor_settle_us", transistors * 1e6),
        ("startup_error_pct", abs(trajectory.settle_s - transistors) / transistors * 100),
    ]
