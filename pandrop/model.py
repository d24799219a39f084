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

NOISE_BAND = (100.0, 10e6)


def noise_power(frequency, density, low, high):
    """Noise power in [low, high] from a sampled density, in V^2.

    P = integral of S(f)^2 df, by the trapezoid rule on the power density
    S^2 over linear frequency. A band edge between samples takes S^2
    interpolated linearly in f. The band must lie inside the samples.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ModelError("noise density needs two or more samples, as many densities as frequencies")
    for value in list(frequency) + list(density):
        _number(value, "noise density")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ModelError("noise frequencies must rise")
    if any(value < 0 for value in density):
        raise ModelError("negative noise density")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low:g} Hz to {high:g} Hz is outside the samples "
                         f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    power = [value * value for value in density]
    points = [(low, interpolate(frequency, power, low))]
    points += [(f, p) for f, p in zip(frequency, power) if low < f < high]
    points.append((high, interpolate(frequency, power, high)))
    return sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:]))


def output_noise_rms(parameters, mode, band=NOISE_BAND):
    """Integrated output noise of one mode, in V rms: v = sqrt(P) over the band."""
    frequency, density = parameters.curve(f"noise_{mode}", "frequency_hz", "density_v_rthz")
    return math.sqrt(noise_power(frequency, density, *band))


def ranked(powers):
    """(name, power) pairs, largest first; a tie keeps the names in order."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))


def noise_contributors(parameters, mode, band=NOISE_BAND):
    """Each device's share of the output noise power in the band, largest first.

    share_k = P_k / P_out, with P_k the band power of device k's density at
    VOUT and P_out that of the output density. The devices are uncorrelated,
    so the P_k must add up to P_out; a sum off by more than 1 % raises.
    """
    columns = parameters.curves.get(f"noise_{mode}_devices")
    if columns is None:
        raise ModelError(f"{parameters.source}: no curve 'noise_{mode}_devices'")
    frequency = parameters.curve(f"noise_{mode}_devices", "frequency_hz")[0]
    devices = [name for name in columns if name != "frequency_hz"]
    if not devices:
        raise ModelError(f"{parameters.source}: noise_{mode}_devices names no device")
    total = output_noise_rms(parameters, mode, band) ** 2
    if total <= 0:
        raise ModelError(f"{parameters.source}: no output noise in {mode} mode")
    powers = {name: noise_power(frequency, columns[name], *band) for name in devices}
    if abs(sum(powers.values()) / total - 1) > 0.01:
        raise ModelError(f"{parameters.source}: the {mode} devices add up to "
                         f"{sum(powers.values()) / total:.3f} of the output noise power")
    return [(name, power / total) for name, power in ranked(powers)]


def noise_block_shares(contributors):
    """Shares of the output noise power by block, largest first.

    share_b = sum of share_k over the devices k named 'b/instance'. The
    devices lumped as 'other' stay on their own; any other name without a
    block raises.
    """
    shares = {}
    for name, share in contributors:
        block, slash, _ = name.partition("/")
        if not slash and name != "other":
            raise ModelError(f"noise contributor {name!r} names no block")
        shares[block] = shares.get(block, 0.0) + share
    return ranked(shares)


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
