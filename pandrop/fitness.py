"""Fitness of one amplifier sizing, from its loop figures at the ends of each mode's load range.

The merit follows "An Auto-Adjusting Hybrid Quantum Genetic Algorithm-Spectre Platform for the
Multi-objective Optimization of Analog Circuit Sizing", section 5.3 (equations 43 and 45).
"""

import dataclasses
import math
import numbers

import numpy as np

MODES = ("fast", "retention")
ENDS = ("light", "heavy")
POINT_KEYS = ("ugb_hz", "cl_f", "itotal_a", "pm_deg", "saturated")

PM_REF_DEG = 60.0
PM_CAP_DEG = 70.0
PM_MIN_DEG = 45.0
UGB_MIN_FAST_HEAVY_HZ = 2.3e6

# the specification's quiescent rows at tt, divider included and IBIAS excluded
ITOTAL_MAX_A = {"fast": 120e-6, "retention": 8e-6}


@dataclasses.dataclass
class Score:
    fitness: float
    reason: str
    modes: dict

    @property
    def category(self):
        return self.reason.split(":", 1)[0] if self.reason else ""


# Input checks

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not finite")
    if positive and value <= 0.0:
        raise ValueError(f"{where}: {value} must be positive")
    return value


def _flag(value, where):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{where}: expected a bool, got {value!r}")
    return bool(value)


def _point(point, where):
    if not isinstance(point, dict):
        raise ValueError(f"{where}: expected a dict, got {type(point).__name__}")
    missing = [key for key in POINT_KEYS if key not in point]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")

    margins = point["pm_deg"]
    if not isinstance(margins, (list, tuple, np.ndarray)) or np.ndim(margins) != 1 or len(margins) == 0:
        raise ValueError(f"{where}.pm_deg: expected a non-empty list of crossings, got {margins!r}")

    return {
        "ugb_hz": _number(point["ugb_hz"], f"{where}.ugb_hz", positive=True),
        "cl_f": _number(point["cl_f"], f"{where}.cl_f", positive=True),
        "itotal_a": _number(point["itotal_a"], f"{where}.itotal_a", positive=True),
        "pm_deg": [_number(pm, f"{where}.pm_deg[{k}]") for k, pm in enumerate(margins)],
        "saturated": _flag(point["saturated"], f"{where}.saturated"),
    }


def _checks(checks):
    if not isinstance(checks, (list, tuple)):
        raise ValueError(f"checks: expected a list, got {type(checks).__name__}")
    found = []
    for index, check in enumerate(checks):
        if not isinstance(check, dict) or "saturated" not in check:
            raise ValueError(f"checks[{index}]: expected a dict with 'saturated'")
        name = str(check.get("name", index))
        found.append((name, _flag(check["saturated"], f"checks[{name}].saturated")))
    return found


# Figure of merit

def point_merit(ugb_hz, cl_f, itotal_a, pm_deg):
    """Merit of one operating point at its worst crossing, in 1/V."""
    pm = min(min(pm_deg), PM_CAP_DEG)
    return ugb_hz * cl_f / itotal_a * math.tan(math.radians(pm)) / math.tan(math.radians(PM_REF_DEG))


def score(result):
    """Fitness, the reason it is zero (empty when it is not) and the figures per mode.

    The result is shaped like this, and extra keys are ignored:

        {
            "fast":      {"light": point, "heavy": point},   # 0.1 mA and 5 mA
            "retention": {"light": point, "heavy": point},   # 1 uA and 200 uA
            "checks":    [{"name": "fast_light_ff_hot", "saturated": True}, ...],
        }
        point = {"ugb_hz": 2.4e6, "cl_f": 100e-12, "itotal_a": 60e-6,
                 "pm_deg": [62.0], "saturated": True}

    Each point scores UGB x CL / Itotal x tan(PM) / tan(60 deg) at its worst crossing, with
    PM above 70 deg taken as 70 deg so that a sluggish, over-compensated loop earns nothing
    for its extra margin. A mode scores its worse end and the design its worse mode. The
    score is zero when any device leaves saturation at any point or check, when any crossing
    has less than 45 deg, when the fast mode's 5 mA end crosses below 2.3 MHz, or when a
    point draws more than its mode's quiescent limit (120 uA fast, 8 uA retention).
    Garbled input raises ValueError.
    """
    if not isinstance(result, dict):
        raise ValueError(f"expected a dict, got {type(result).__name__}")
    for key in (*MODES, "checks"):
        if key not in result:
            raise ValueError(f"missing {key}")

    points = {}
    for mode in MODES:
        ends = result[mode]
        if not isinstance(ends, dict) or set(ends) != set(ENDS):
            raise ValueError(f"{mode}: expected exactly the ends {', '.join(ENDS)}")
        for end in ENDS:
            points[f"{mode}.{end}"] = _point(ends[end], f"{mode}.{end}")
    checks = _checks(result["checks"])

    # Figures
    modes = {}
    for mode in MODES:
        figures = {}
        for end in ENDS:
            point = points[f"{mode}.{end}"]
            figures[end] = {
                "ugb_hz": point["ugb_hz"],
                "pm_worst_deg": min(point["pm_deg"]),
                "itotal_a": point["itotal_a"],
                "merit": point_merit(point["ugb_hz"], point["cl_f"], point["itotal_a"], point["pm_deg"]),
            }
        figures["merit"] = min(figures[end]["merit"] for end in ENDS)
        modes[mode] = figures

    # Hard limits, saturation first
    unsaturated = [where for where, point in points.items() if not point["saturated"]]
    unsaturated += [f"checks[{name}]" for name, saturated in checks if not saturated]
    if unsaturated:
        return Score(0.0, "saturation: " + ", ".join(unsaturated), modes)

    low_margin = [f"{where} {min(point['pm_deg']):.1f} deg" for where, point in points.items()
                  if min(point["pm_deg"]) < PM_MIN_DEG]
    if low_margin:
        return Score(0.0, "phase_margin: " + ", ".join(low_margin), modes)

    ugb = points["fast.heavy"]["ugb_hz"]
    if ugb < UGB_MIN_FAST_HEAVY_HZ:
        return Score(0.0, f"bandwidth: fast.heavy {ugb / 1e6:.3g} MHz", modes)

    over = [f"{where} {point['itotal_a'] * 1e6:.4g} uA" for where, point in points.items()
            if point["itotal_a"] > ITOTAL_MAX_A[where.split(".")[0]]]
    if over:
        return Score(0.0, "current: " + ", ".join(over), modes)

    return Score(min(modes[mode]["merit"] for mode in MODES), "", modes)
