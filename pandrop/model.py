"""Behavioural model of Pandrop, with its parameters taken from block runs at one corner.

The model testbench (benches/model.py) simulates the blocks and writes a
parameter file. Each effect below is one function of that file's values.
"""

import dataclasses
import json
import math
import pathlib

import numpy


class ModelError(RuntimeError):
    pass


# Parameter file

class Parameters:
    """Values with units and sampled curves from one corner's block runs.

    The file is JSON: {"corner": name, "values": {name: {"value": v, "unit": u}},
    "curves": {name: {column: [numbers]}}}. Every value must be a finite number
    and every curve's columns of one length.
    """

    def __init__(self, table, source="parameters"):
        self.source = source
        if not isinstance(table, dict):
            raise ModelError(f"{source}: not a table")
        for key in ("corner", "values", "curves"):
            if key not in table:
                raise ModelError(f"{source}: no {key!r}")
        self.corner = table["corner"]
        self.values = {}
        for name, entry in table["values"].items():
            if not isinstance(entry, dict) or set(entry) != {"value", "unit"}:
                raise ModelError(f"{source}: value {name!r} needs exactly a value and a unit")
            self.values[name] = (_number(entry["value"], f"{source}: {name}"), str(entry["unit"]))
        self.curves = {}
        for name, columns in table["curves"].items():
            if not isinstance(columns, dict) or not columns:
                raise ModelError(f"{source}: curve {name!r} has no columns")
            lengths = set()
            curve = {}
            for column, samples in columns.items():
                if not isinstance(samples, list) or len(samples) < 2:
                    raise ModelError(f"{source}: curve {name}.{column} needs at least two samples")
                curve[column] = [_number(sample, f"{source}: {name}.{column}") for sample in samples]
                lengths.add(len(samples))
            if len(lengths) != 1:
                raise ModelError(f"{source}: curve {name!r} has columns of unequal length")
            self.curves[name] = curve

    def value(self, name, unit):
        """One value, which must carry the unit that the caller expects."""
        if name not in self.values:
            raise ModelError(f"{self.source}: no value {name!r}")
        number, found = self.values[name]
        if found != unit:
            raise ModelError(f"{self.source}: {name} is in {found}, not {unit}")
        return number

    def curve(self, name, *columns):
        if name not in self.curves:
            raise ModelError(f"{self.source}: no curve {name!r}")
        curve = self.curves[name]
        missing = [column for column in columns if column not in curve]
        if missing:
            raise ModelError(f"{self.source}: curve {name!r} has no {', '.join(missing)}")
        return tuple(curve[column] for column in columns)

    def to_json(self):
        return {
            "corner": self.corner,
            "values": {name: {"value": value, "unit": unit} for name, (value, unit) in self.values.items()},
            "curves": self.curves,
        }


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load(path):
    """Read a parameter file; a missing or garbled file raises ModelError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    return Parameters(table, str(path))


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(parameters.to_json(), indent=1) + "\n")


def interpolate(xs, ys, x):
    """Piecewise-linear y(x) on a monotonic table, held at its end values."""
    return float(numpy.interp(x, *_rising(xs, ys)))


def _rising(xs, ys):
    xs, ys = numpy.asarray(xs, dtype=float), numpy.asarray(ys, dtype=float)
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if numpy.any(numpy.diff(xs) <= 0):
        raise ModelError("table is not monotonic")
    return xs, ys


# Static output


# Output noise


# Start-up

@dataclasses.dataclass
class StartUp:
    time_s: list
    vout_v: list
    settle_s: float
    peak_v: float


def soft_start_ramp(parameters, time):
    """VREF_SS = VREF_final (1 - exp(-(t - t0) / tau)) from the ramp's fitted start t0, else 0.

    t0 comes a little after READY, because the reset device lets go slowly.
    """
    start = parameters.value("ramp_start", "s")
    if time <= start:
        return 0.0
    tau = parameters.value("ramp_tau", "s")
    return parameters.value("ramp_final", "V") * (1 - math.exp(-(time - start) / tau))


def available_current(parameters, times):
    """Most pass current the loop can call for at each time after EN.

    I_max(t) = I_pass(VIN - V_gate,low(t - t_ready)), with the gate's fall
    after READY (follower slew, then the gate floor) as the release run
    recorded it, and I_pass(V_SG) from the pass device's DC run.
    """
    supply = parameters.value("supply", "V")
    ready = parameters.value("ready_delay", "s")
    after, gates = _rising(*parameters.curve("gate_release", "time_s", "gate_V"))
    vsg, current = _rising(*parameters.curve("pass_fast", "vsg_V", "current_A"))
    times = numpy.asarray(times, dtype=float)
    gate = numpy.where(times > ready, numpy.interp(times - ready, after, gates), supply)
    return numpy.interp(supply - gate, vsg, current)


def loop_time_constant(parameters):
    """Closed-loop tracking time constant tau_loop = 1 / (2 pi f_u) = Cc / (beta gm1)."""
    return (parameters.value("miller_capacitance", "F")
            / (parameters.value("divider_beta", "1") * parameters.value("first_stage_gm_fast_5ma", "S")))


def startup_trajectory(parameters, load_a=None, stop_s=7e-6, step_s=1e-9, band=0.01):
    """VOUT against time after EN, fast mode.

    VOUT tracks the ramp's target VREF_SS / beta through the loop's first-order lag,
    dV/dt = (VREF_SS / beta - V) / tau_loop, bounded above by the pass current
    that the gate can call for, (I_max(t) - I_load - V / R_div) / Cout, and below
    by the load alone with the pass device off. Forward Euler in fixed steps.
    The settling time is the last time outside band of the final value.
    """
    load = parameters.value("startup_load", "A") if load_a is None else load_a
    beta = parameters.value("divider_beta", "1")
    divider = parameters.value("divider_resistance", "Ohm")
    output = parameters.value("output_capacitance", "F")
    lag = loop_time_constant(parameters)
    if min(beta, divider, output, lag, step_s) <= 0 or stop_s <= step_s:
        raise ModelError("start-up needs positive beta, divider resistance, Cout, loop lag and step")

    steps = int(round(stop_s / step_s))
    grid = [index * step_s for index in range(steps + 1)]
    most = available_current(parameters, grid)
    times, vout = [0.0], [0.0]
    voltage = 0.0
    for index in range(1, steps + 1):
        time = grid[index]
        target = soft_start_ramp(parameters, time) / beta
        rise = (most[index] - load - voltage / divider) / output
        fall = -(load + voltage / divider) / output
        slope = min(max((target - voltage) / lag, fall), rise)
        voltage = max(voltage + slope * step_s, 0.0)
        times.append(time)
        vout.append(voltage)

    final = vout[-1]
    if final <= 0:
        raise ModelError("the model's output never rises")
    outside = [t for t, v in zip(times, vout) if abs(v - final) > band * final]
    settle = outside[-1] if outside else 0.0
    if settle >= stop_s - 1e-6:
        raise ModelError(f"the model's output is still moving {stop_s * 1e6:.1f} us after EN")
    return StartUp(times, vout, settle, max(vout))


# Wake profile current
