"""Behavioural model of Pandrop, with its parameters taken from block runs at one corner.

The model testbench (benches/model.py) simulates the blocks and writes a
parameter file. Each effect below is one function of that file's values.
"""

import dataclasses
import json
import math
import pathlib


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
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelError("table is not monotonic")
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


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


def span_gain(a1_start, a1_end):
    """First-stage gain over a span of X from its two ends, A1 = 2 / (1/A1_start + 1/A1_end).

    The input moves by the integral of dx / A1(x), and the trapezoid rule on
    1/A1 gives this harmonic mean, so a gain that falls at one end counts.
    """
    if not (a1_start > 0 and a1_end > 0):
        raise ModelError(f"first-stage gains {a1_start} and {a1_end} must be positive")
    return 2 / (1 / a1_start + 1 / a1_end)


def gain_error_pct(delta_x_v, beta, a1):
    """Output error from a move of X through the first stage and the divider.

    error = delta_x / (beta A1), in % of V_OUT.
    """
    if not (beta > 0 and a1 > 0):
        raise ModelError(f"divider ratio {beta} and gain {a1} must be positive")
    return delta_x_v / (beta * a1) / OUTPUT_V * 100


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
    """Worst line error over the load ends, summed over the supply steps of the curve.

    error = sum over steps of (x_k+1 - x_k) / (beta A1), with A1 the span gain
    of each step, because A1 falls sharply near the ends of the output range.
    """
    beta = parameters.value("beta", "1")
    errors = []
    for end in ("light", "heavy"):
        rows = first_stage_rows(parameters, mode, end)
        errors.append(sum(gain_error_pct(x1 - x0, beta, span_gain(a0, a1))
                          for (_, x0, a0), (_, x1, a1) in zip(rows, rows[1:])))
    return worst(errors)


def load_error_pct(parameters, mode):
    """Worst load error over the line ends: delta_x from light to heavy load over beta and the span's A1."""
    beta = parameters.value("beta", "1")
    light, heavy = first_stage_rows(parameters, mode, "light"), first_stage_rows(parameters, mode, "heavy")
    errors = []
    for index in (0, -1):
        (_, x_light, a1_light), (_, x_heavy, a1_heavy) = light[index], heavy[index]
        errors.append(gain_error_pct(x_heavy - x_light, beta, span_gain(a1_light, a1_heavy)))
    return worst(errors)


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


# Start-up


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
