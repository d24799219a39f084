"""Behavioural model of Pandrop, with its parameters taken from block runs at one corner.

The model testbench (benches/model.py) simulates the blocks and writes a
parameter file. Each effect below is one function of that file's values.
"""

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


# Output noise


# Start-up


# Wake profile current
