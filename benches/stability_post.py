"""Phase margin at every 0 dB crossing of the loop broken at the active pass gate."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import loop, measure, waves  # noqa: E402

RANGES = {"fast": (100e-6, 5e-3), "retention": (1e-6, 200e-6)}
MODES = {1.0: "fast", 0.0: "retention"}
LOW_FREQUENCY = 10e3


def load_label(load):
    micro = round(load * 1e6, 6)
    if micro >= 1000 and micro % 1000 == 0:
        return f"{micro / 1000:g}ma"
    return f"{micro:g}ua".replace(".", "p")


def case_from_op(index, table, path):
    mode_level = waves.column(table, "case_mode", path)[0]
    if mode_level not in MODES:
        raise waves.WaveError(f"{path}: MODE level {mode_level} is neither 0 nor 1")
    mode = MODES[mode_level]
    load = waves.column(table, "case_load", path)[0]
    rz_scale = waves.column(table, "case_rz", path)[0]
    if load <= 0 or rz_scale <= 0:
        raise waves.WaveError(f"{path}: load {load} A and Rz multiple {rz_scale} must be positive")
    light, heavy = RANGES[mode]
    in_range = rz_scale == 1 and light * (1 - 1e-9) <= load <= heavy * (1 + 1e-9)
    name = f"{mode}_{load_label(load)}"
    if rz_scale != 1:
        name += f"_rz{rz_scale:g}"
    if not in_range:
        name += "_listed"
    return {"index": index, "name": name, "mode": mode, "in_range": in_range, "op": table, "path": path}


def cases():
    """The deck's case table, read back from the op file of each case."""
    folder = waves.run_dir()
    path = folder / "op0.txt"
    count = waves.column(waves.read(path), "case_count", path)[0]
    if count < 1 or count != int(count):
        raise waves.WaveError(f"{path}: case count {count}")
    found = []
    for index in range(int(count)):
        path = folder / f"op{index}.txt"
        table = waves.read(path)
        if waves.column(table, "case_count", path)[0] != count:
            raise waves.WaveError(f"{path}: case count differs from op0.txt")
        found.append(case_from_op(index, table, path))
    if (folder / f"op{int(count)}.txt").exists():
        raise waves.WaveError(f"{folder}: more op files than the {int(count)} cases of the table")
    names = [case["name"] for case in found]
    if len(set(names)) != len(names):
        raise waves.WaveError(f"{folder}: two cases share a name in {names}")
    return found


def case_loop(index):
    folder = waves.run_dir()
    first = waves.read(folder / f"first{index}.txt")
    second = waves.read(folder / f"second{index}.txt")
    freq = waves.column(first, "frequency")
    if waves.column(second, "frequency") != freq:
        raise waves.WaveError(f"case {index}: the two runs have different frequencies")
    v_r1 = waves.column(first, "probe_v")
    i_1 = [-value for value in waves.column(first, "probe_i")]
    v_r2 = waves.column(second, "probe_v")
    i_2 = [-value for value in waves.column(second, "probe_i")]
    ratio, left, right = zip(*(loop.return_ratio(*point) for point in zip(v_r1, i_1, v_r2, i_2)))
    freq = [f.real for f in freq]

    # first-stage gain X / FB with INP held by the soft-start capacitor
    x = waves.column(first, "v(xdut.x)")
    feedback = waves.column(first, "v(xdut.fb)")
    gain = abs(x[0] / feedback[0])
    return freq, list(ratio), list(left), list(right), gain


def case_margin(case):
    """Print the figures of one case; its worst margin, or None without a crossing."""
    name, table, path = case["name"], case["op"], case["path"]
    waves.emit(f"vout_{name}_v", waves.column(table, "v(vout)", path)[0])
    freq, ratio, left, right, gain = case_loop(case["index"])
    waves.emit(f"a1_{name}_db", 20 * math.log10(gain))
    try:
        crossings = measure.loop_crossings(freq, ratio)
    except ValueError as error:
        # Out of regulation (dropout or leakage) the loop has no margin to read.
        print(f"# {name}: no phase margin ({error})")
        return None
    margins = [point["pm_deg"] for point in crossings]
    for number, point in enumerate(crossings):
        waves.emit(f"pm_{name}_crossing{number + 1}_deg", point["pm_deg"])
        waves.emit(f"fu_{name}_crossing{number + 1}_mhz", point["freq"] / 1e6)
    for number, margin in enumerate(measure.gain_margins(freq, ratio)):
        waves.emit(f"gm_{name}_{number + 1}_db", margin)
    waves.emit(f"pm_{name}_deg", min(margins))

    # gate pole from the probe admittances
    left_low = waves.at(freq, left, LOW_FREQUENCY)
    right_low = waves.at(freq, right, LOW_FREQUENCY)
    gate_cap = right_low.imag / (2 * math.pi * LOW_FREQUENCY)
    waves.emit(f"cgate_{name}_pf", gate_cap * 1e12)
    waves.emit(f"p3_{name}_mhz", left_low.real / (2 * math.pi * gate_cap) / 1e6)
    return min(margins)


def emit_worst(figure, margins, missing):
    if missing:
        print(f"# {figure} not given: no margin at {', '.join(missing)}")
        return
    waves.emit(figure, measure.worst(margins, "min"))


def main():
    margins = {mode: [] for mode in RANGES}
    missing = {mode: [] for mode in RANGES}
    for case in cases():
        margin = case_margin(case)
        if not case["in_range"]:
            continue
        if margin is None:
            missing[case["mode"]].append(case["name"])
        else:
            margins[case["mode"]].append(margin)

    # rows: each mode over its load range, and both modes together
    for mode in RANGES:
        emit_worst(f"pm_{mode}_deg", margins[mode], missing[mode])
    emit_worst("pm_deg", margins["fast"] + margins["retention"], missing["fast"] + missing["retention"])


if __name__ == "__main__":
    waves.run_post(main, "stability_post")
