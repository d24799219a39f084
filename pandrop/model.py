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

OUTPUT_V = 1.2
REFERENCE_V = 0.6
LINE_V = (1.62, 1.98)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    return max(values, key=abs)


def offset_sigma(pair_sigma_v, mirror_sigma_v):
    """Input-referred offset sigma of pair and mirror: sigma_in = sqrt(sigma_pair^2 + sigma_mirror^2)."""
    return math.hypot(pair_sigma_v, mirror_sigma_v)


def offset_3sigma_pct(sigma_in_v, beta):
    """Output error from mismatch, 3 sigma_out / V_OUT in %, with sigma_out = sigma_in / beta."""
    if not beta > 0:
        raise ModelError(f"divider ratio {beta} is not positive")
    return 3 * sigma_in_v / beta / OUTPUT_V * 100


def input_difference(parameters, mode, end, x):
    """V(INP) - V(INN) at which the first stage holds X at x, on its DC transfer curve.

    The curve of a mode at a load end's tail current is read where X still
    rises with the input; an x outside that span raises.
    """
    differences, outputs = parameters.curve(f"transfer_{mode}_{end}", "vd_v", "x_v")
    points = sorted(zip(outputs, differences))
    rising = [points[0]]
    for point in points[1:]:
        if point[0] > rising[-1][0] and point[1] < rising[-1][1]:
            rising.append(point)
    if not rising[0][0] <= x <= rising[-1][0]:
        raise ModelError(f"{parameters.source}: X = {x:.3f} V is outside the {mode} transfer curve "
                         f"({rising[0][0]:.3f} V to {rising[-1][0]:.3f} V)")
    return interpolate([point[0] for point in rising], [point[1] for point in rising], x)


def transfer_error_pct(parameters, mode, end, x_start, x_end):
    """Output error of a move of X from x_start to x_end, in % of V_OUT.

    error = integral of dx / (beta A1(x)) = -(V_d(x_end) - V_d(x_start)) / beta,
    with A1(x) = -dx/dV_d the first stage's gain along its transfer curve, so
    the gain's fall near the ends of X's range counts in full.
    """
    beta = parameters.value("beta", "1")
    if not beta > 0:
        raise ModelError(f"divider ratio {beta} is not positive")
    moved = input_difference(parameters, mode, end, x_end) - input_difference(parameters, mode, end, x_start)
    return -moved / beta / OUTPUT_V * 100


def divider_error_pct(beta):
    """Output error of the divider ratio alone: (V_REF / beta - V_OUT) / V_OUT in %."""
    if not beta > 0:
        raise ModelError(f"divider ratio {beta} is not positive")
    return (REFERENCE_V / beta - OUTPUT_V) / OUTPUT_V * 100


def first_stage_rows(parameters, mode, end):
    """(supply, x, a1) of a mode at one load end ("light" or "heavy"), by rising supply over the line range."""
    name = f"first_stage_{mode}"
    supplies, loads, xs, gains = parameters.curve(name, "vin_v", "load_a", "x_v", "a1")
    if end not in ("light", "heavy"):
        raise ModelError(f"no load end {end!r}")
    if min(loads) == max(loads):
        raise ModelError(f"{parameters.source}: {name} has one load only")
    load = min(loads) if end == "light" else max(loads)
    rows = sorted((supplies[k], xs[k], gains[k]) for k in range(len(loads)) if loads[k] == load)
    if not rows or abs(rows[0][0] - LINE_V[0]) > 1e-3 or abs(rows[-1][0] - LINE_V[1]) > 1e-3:
        raise ModelError(f"{parameters.source}: {name} does not span {LINE_V[0]} V to {LINE_V[1]} V at {end} load")
    if any(b[0] - a[0] < 1e-3 for a, b in zip(rows, rows[1:])):
        raise ModelError(f"{parameters.source}: {name} has two rows at one supply and {end} load")
    return rows


def line_error_pct(parameters, mode):
    """Worst line error over the load ends: X's move from 1.62 V to 1.98 V through the transfer curve."""
    errors = []
    for end in ("light", "heavy"):
        rows = first_stage_rows(parameters, mode, end)
        errors.append(transfer_error_pct(parameters, mode, end, rows[0][1], rows[-1][1]))
    return worst(errors)


def load_error_pct(parameters, mode):
    """Worst load error over the line ends: X's move from light to heavy load through the transfer curve.

    The tail grows with the load in fast mode, so the move is read on the
    light-load and on the heavy-load curve and the two are averaged.
    """
    light, heavy = first_stage_rows(parameters, mode, "light"), first_stage_rows(parameters, mode, "heavy")
    errors = []
    for index in (0, -1):
        x_light, x_heavy = light[index][1], heavy[index][1]
        errors.append(sum(transfer_error_pct(parameters, mode, end, x_light, x_heavy)
                          for end in ("light", "heavy")) / 2)
    return worst(errors)


def held_input(parameters, mode, end):
    """V(INP) - V(INN) that holds the loop at the corner's supply and a load end.

    X sits where the loop run found it, and the transfer curve gives the input
    that holds it there. The regulated output is (V_REF,SS - V_d) / beta.
    """
    supply = parameters.value("supply", "V")
    found = [x for vin, x, _ in first_stage_rows(parameters, mode, end) if abs(vin - supply) < 1e-3]
    if len(found) != 1:
        raise ModelError(f"{parameters.source}: first_stage_{mode} has {len(found)} rows at {supply} V, {end} load")
    return input_difference(parameters, mode, end, found[0])


def combined_error_pct(line_pct, load_pct, divider_pct, offset_pct):
    """Worst static error: |line| + |load| + |divider| + 3 sigma mismatch, systematic terms added."""
    if offset_pct < 0:
        raise ModelError(f"a 3 sigma offset of {offset_pct} % is negative")
    return abs(line_pct) + abs(load_pct) + abs(divider_pct) + offset_pct


@dataclasses.dataclass(frozen=True)
class StaticError:
    offset_3sigma_pct: float
    line_pct: float
    load_pct: float
    divider_pct: float
    total_pct: float


def static_error(parameters, mode):
    """Each term of a mode's static output error and their worst sum, in % of 1.2 V.

    The offset sigma comes from the kit's mismatch models: seeded samples of
    single fingers of the pair and the mirror load, scaled to the drawn finger
    count (Pelgrom), in offset_pair_sigma_MODE and offset_mirror_sigma_MODE.
    """
    beta = parameters.value("beta", "1")
    sigma = offset_sigma(parameters.value(f"offset_pair_sigma_{mode}", "V"),
                         parameters.value(f"offset_mirror_sigma_{mode}", "V"))
    offset = offset_3sigma_pct(sigma, beta)
    line = line_error_pct(parameters, mode)
    load = load_error_pct(parameters, mode)
    divider = divider_error_pct(beta)
    return StaticError(offset, line, load, divider, combined_error_pct(line, load, divider, offset))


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

    The fitted t0 comes 0.08 us to 0.12 us after READY in the block runs.
    """
    start = parameters.value("ramp_start", "s")
    if time <= start:
        return 0.0
    tau = parameters.value("ramp_tau", "s")
    return parameters.value("ramp_final", "V") * (1 - math.exp(-(time - start) / tau))


def gate_floor_limit(parameters, times):
    """Lowest gate that the follower and the gate floor can have reached at each time after EN.

    V_gate,low(t - t_ready), as the release run recorded the gate with the pair
    fully steered: the follower's slew first, then the floor's filtered pull.
    Before READY the gate is parked at VIN.
    """
    supply = parameters.value("supply", "V")
    ready = parameters.value("ready_delay", "s")
    after, gates = _rising(*parameters.curve("gate_release", "time_s", "gate_V"))
    times = numpy.asarray(times, dtype=float)
    return numpy.where(times > ready, numpy.interp(times - ready, after, gates), supply)


def gate_map(parameters):
    """The static gate against X in fast mode at 5 mA's tail, from the open-loop transfer run.

    Returns (x, gate) rising in X over the span where the gate still rises.
    """
    xs, gates = parameters.curve("transfer_fast_heavy", "x_v", "gate_v")
    points = sorted(zip(xs, gates))
    rising = [points[0]]
    for point in points[1:]:
        if point[0] > rising[-1][0] and point[1] > rising[-1][1]:
            rising.append(point)
    if len(rising) < 3:
        raise ModelError(f"{parameters.source}: the fast gate does not follow X")
    return numpy.array([p[0] for p in rising]), numpy.array([p[1] for p in rising])


def startup_trajectory(parameters, load_a=None, stop_s=7e-6, step_s=1e-9, band=0.01):
    """VOUT against time after EN, fast mode, and the time to within band of its final value.

    The first stage integrates the error on Cc, and Cc couples VOUT's own moves
    onto X (Miller):
        dX/dt = dV/dt - k (target - V),  k = beta gm1 / Cc,  X held in [x_low, x_high]
        target = (VREF_SS(t) - V_d) / beta,  with V_d the input that holds the loop at 5 mA
        V_gate = max(G(X), V_gate,low(t))
        Cout dV/dt = I_pass(VIN - V_gate) - I_load - V / R_div,  V >= 0
    G is the static gate against X (follower and gate floor), and V_gate,low
    the lowest gate reached so far after READY, so the gate's slew and the
    floor's delay bound how soon the pass device can carry the load. X starts
    at the top of its range, where it is parked until READY.

    The loop through G and the pass device is far faster than the ramp, so each
    step is backward Euler with I_pass linearised in X (J = dI_pass/dX):
        dV (1 + h/(R_div Cout) - h J / Cout - h^2 J k / Cout)
            = h / Cout (I_pass - I_load - V / R_div + h J k (V - target))
        dX = dV + h k (V + dV - target)
    """
    load = parameters.value("startup_load", "A") if load_a is None else load_a
    beta = parameters.value("beta", "1")
    divider = parameters.value("divider_resistance", "Ohm")
    output = parameters.value("output_capacitance", "F")
    supply = parameters.value("supply", "V")
    rate = beta * parameters.value("gm1_fast_heavy", "S") / parameters.value("miller_capacitance", "F")
    x_low, x_high = parameters.value("x_low_fast", "V"), parameters.value("x_high_fast", "V")
    held = held_input(parameters, "fast", "heavy")
    if min(beta, divider, output, rate, step_s) <= 0 or stop_s <= step_s or x_low >= x_high:
        raise ModelError("start-up needs positive beta, divider resistance, Cout, gm1, Cc and step, "
                         "and x_low below x_high")

    vsg, current = _rising(*parameters.curve("pass_fast", "vsg_V", "current_A"))
    map_x, map_gate = gate_map(parameters)
    steps = int(round(stop_s / step_s))
    grid = numpy.arange(steps + 1) * step_s
    floor = gate_floor_limit(parameters, grid)

    def pulled(x, index):
        gate = max(float(numpy.interp(x, map_x, map_gate)), floor[index])
        return float(numpy.interp(supply - gate, vsg, current))

    times, vout = [0.0], [0.0]
    voltage, x = 0.0, x_high
    h = step_s
    for index in range(1, steps + 1):
        target = max(soft_start_ramp(parameters, grid[index]) - held, 0.0) / beta
        now = pulled(x, index)
        slope = (pulled(x + 1e-3, index) - pulled(x - 1e-3, index)) / 2e-3
        scale = 1 + h / (divider * output) - h * slope / output - h * h * slope * rate / output
        step = h / output * (now - load - voltage / divider + h * slope * rate * (voltage - target)) / scale
        step = max(step, -voltage)
        x = min(max(x + step + h * rate * (voltage + step - target), x_low), x_high)
        voltage += step
        times.append(float(grid[index]))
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

@dataclasses.dataclass(frozen=True)
class WakeProfile:
    """One wake: power-down, a fast start with the RX load, RX, then retention until EN falls."""

    period_s: float
    awake_s: float
    rx_s: float
    rx_load_a: float
    retention_load_a: float

    @classmethod
    def from_rate(cls, wake_rate_hz, duty, rx_s, rx_load_a, retention_load_a):
        """A profile woken wake_rate_hz times a second and awake for the fraction duty of each period."""
        if not (wake_rate_hz > 0 and 0 < duty <= 1):
            raise ModelError(f"wake rate {wake_rate_hz} Hz and duty cycle {duty} do not make a profile")
        period = 1 / wake_rate_hz
        return cls(period, duty * period, rx_s, rx_load_a, retention_load_a)

    def retention_s(self, startup_s):
        """Time left in retention once the start and RX are over; a profile that does not fit raises."""
        for name in ("period_s", "awake_s", "rx_s", "rx_load_a", "retention_load_a"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"wake profile: {name} = {value} is not a finite number >= 0")
        if not (math.isfinite(startup_s) and startup_s > 0):
            raise ModelError(f"wake profile: start-up time {startup_s} s is not positive")
        if self.awake_s > self.period_s:
            raise ModelError(f"wake profile: awake {self.awake_s} s is longer than the period {self.period_s} s")
        left = self.awake_s - startup_s - self.rx_s
        if left < 0:
            raise ModelError(f"wake profile: start-up {startup_s} s and RX {self.rx_s} s do not fit in "
                             f"{self.awake_s} s awake")
        return left


def quiescent_current(parameters, mode, load_a):
    """Supply current less the load in one mode, the sum of the blocks, linear in the load between its ends."""
    name = f"quiescent_{mode}"
    columns = ("core_a", "pass_stage_a", "divider_a", "soft_start_a")
    loads, *blocks = parameters.curve(name, "load_a", *columns)
    return sum(interpolate(loads, block, load_a) for block in blocks)


def average_current(segments, period_s, charge_c=0.0):
    """Mean supply current over one period: I_avg = (sum of I_k t_k + Q) / T."""
    if not period_s > 0:
        raise ModelError(f"period {period_s} s is not positive")
    spent = sum(duration for _, duration in segments)
    if spent > period_s * (1 + 1e-12):
        raise ModelError(f"segments of {spent} s do not fit in a period of {period_s} s")
    return (sum(current * duration for current, duration in segments) + charge_c) / period_s


def wake_average_current(parameters, profile, startup_s):
    """Mean supply current of a wake profile, load included.

    I_avg = [I_pd (T - t_awake) + (I_q,fast(I_rx) + I_rx)(t_start + t_rx) + C_out V_out
             + (I_q,ret(I_ret) + I_ret) t_ret] / T

    The RX load is drawn from EN, as the fast start requires, and the start
    also charges the output capacitor once. t_ret is what is left of the
    awake time.
    """
    retention_s = profile.retention_s(startup_s)
    leakage = parameters.value("powerdown_leakage", "A")
    capacitance = parameters.value("output_capacitance", "F")
    fast = quiescent_current(parameters, "fast", profile.rx_load_a) + profile.rx_load_a
    retention = quiescent_current(parameters, "retention", profile.retention_load_a) + profile.retention_load_a
    segments = [
        (leakage, profile.period_s - profile.awake_s),
        (fast, startup_s + profile.rx_s),
        (retention, retention_s),
    ]
    return average_current(segments, profile.period_s, capacitance * OUTPUT_V)
