"""Phase margins of every loop break of the stability testbench, and the damping of its load steps."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import loop, measure, waves  # noqa: E402

RANGES = {"fast": (100e-6, 5e-3), "retention": (1e-6, 200e-6)}
MODES = {1.0: "fast", 0.0: "retention"}

# fast mode below its specified range, from no load, where the keeper holds the pass current
LIGHT = (0.0, 50e-6)
LOW_FREQUENCY = 10e3

# the deck's loop codes and the wires that each one breaks
LOOPS = {1.0: ("gate", "fb"), 2.0: ("ovr",)}

# The OVR break in retention is the output clamp's loop, and in fast mode the
# keeper's. Each case must hold the sink at least this far into conduction.
SINK_LEAST = {"retention": 0.5e-6, "fast": 5e-6}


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
    code = waves.column(table, "case_loop", path)[0]
    if code not in LOOPS:
        raise waves.WaveError(f"{path}: loop code {code} is not one of {sorted(LOOPS)}")
    load = waves.column(table, "case_load", path)[0]
    force = waves.column(table, "case_force", path)[0]
    rz_scale = waves.column(table, "case_rz", path)[0]
    if load < 0 or rz_scale <= 0 or force < 0:
        raise waves.WaveError(f"{path}: Rz multiple {rz_scale} must be positive, and the load {load} A "
                              f"and the forced current {force} A not negative")
    light, heavy = RANGES[mode]
    main = code == 1.0
    plain = main and force == 0 and rz_scale == 1
    in_range = plain and light * (1 - 1e-9) <= load <= heavy * (1 + 1e-9)
    below = plain and mode == "fast" and LIGHT[0] <= load <= LIGHT[1] * (1 + 1e-9)
    name = f"{mode}_{load_label(load)}"
    if force:
        name += f"_into{load_label(force)}"
    if not main and mode == "fast":
        name += "_keeper"
    if rz_scale != 1:
        name += f"_rz{rz_scale:g}"
    if main and not in_range and not below:
        name += "_listed"
    return {"index": index, "name": name, "mode": mode, "breaks": LOOPS[code], "in_range": in_range,
            "light": below, "op": table, "path": path}


def numbered(folder, stem, count_name):
    """The op files of one table, after the count that the first of them gives."""
    path = folder / f"{stem}0.txt"
    count = waves.column(waves.read(path), count_name, path)[0]
    if count < 1 or count != int(count):
        raise waves.WaveError(f"{path}: case count {count}")
    tables = []
    for index in range(int(count)):
        path = folder / f"{stem}{index}.txt"
        table = waves.read(path)
        if waves.column(table, count_name, path)[0] != count:
            raise waves.WaveError(f"{path}: case count differs from {stem}0.txt")
        tables.append((table, path))
    if (folder / f"{stem}{int(count)}.txt").exists():
        raise waves.WaveError(f"{folder}: more {stem} files than the {int(count)} cases of the table")
    return tables


def cases():
    """The deck's loop cases, read back from the op file of each case."""
    found = [case_from_op(index, table, path)
             for index, (table, path) in enumerate(numbered(waves.run_dir(), "op", "case_count"))]
    names = [case["name"] for case in found]
    if len(set(names)) != len(names):
        raise waves.WaveError(f"{waves.run_dir()}: two cases share a name in {names}")
    return found


def break_loop(index, wire):
    """Frequency, return ratio and the two probe admittances of one break."""
    folder = waves.run_dir()
    first = waves.read(folder / f"{wire}_first{index}.txt")
    second = waves.read(folder / f"{wire}_second{index}.txt")
    freq = waves.column(first, "frequency")
    if waves.column(second, "frequency") != freq:
        raise waves.WaveError(f"case {index}, {wire}: the two runs have different frequencies")
    v_r1 = waves.column(first, "probe_v")
    i_1 = [-value for value in waves.column(first, "probe_i")]
    v_r2 = waves.column(second, "probe_v")
    i_2 = [-value for value in waves.column(second, "probe_i")]
    ratio, left, right = zip(*(loop.return_ratio(*point) for point in zip(v_r1, i_1, v_r2, i_2)))
    return [f.real for f in freq], list(ratio), list(left), list(right)


def case_loop(index):
    """The gate break of a main case, with the first-stage gain X / FB."""
    freq, ratio, left, right = break_loop(index, "gate")

    # INP is held by the soft-start capacitor
    first = waves.read(waves.run_dir() / f"gate_first{index}.txt")
    x = waves.column(first, "v(xdut.x)")
    feedback = waves.column(first, "v(fb_amp)")
    return freq, ratio, left, right, abs(x[0] / feedback[0])


def break_margin(name, wire, freq, ratio):
    """Print the crossings and gain margins of one break; its worst margin and gain margins.

    Out of regulation (dropout or leakage) a loop has no crossing, and None is
    returned in place of the margin.
    """
    label = f"{name}_{wire}"
    gains = measure.gain_margins(freq, ratio)
    try:
        crossings = measure.loop_crossings(freq, ratio)
    except ValueError as error:
        print(f"# {label}: no phase margin ({error})")
        return None, gains
    for number, point in enumerate(crossings):
        waves.emit(f"pm_{label}_crossing{number + 1}_deg", point["pm_deg"])
        waves.emit(f"fu_{label}_crossing{number + 1}_mhz", point["freq"] / 1e6)
    for number, margin in enumerate(gains):
        waves.emit(f"gm_{label}_{number + 1}_db", margin)
    margin = min(point["pm_deg"] for point in crossings)
    waves.emit(f"pm_{label}_deg", margin)
    return margin, gains


def main_case(case):
    """Both breaks of a main case; the worse margin, or None if either break has none."""
    name = case["name"]
    freq, ratio, left, right, gain = case_loop(case["index"])
    waves.emit(f"a1_{name}_db", 20 * math.log10(gain))

    # gate pole from the probe admittances
    left_low = waves.at(freq, left, LOW_FREQUENCY)
    right_low = waves.at(freq, right, LOW_FREQUENCY)
    gate_cap = right_low.imag / (2 * math.pi * LOW_FREQUENCY)
    waves.emit(f"cgate_{name}_pf", gate_cap * 1e12)
    waves.emit(f"p3_{name}_mhz", left_low.real / (2 * math.pi * gate_cap) / 1e6)

    gate, _ = break_margin(name, "gate", freq, ratio)
    feedback, _ = break_margin(name, "fb", *break_loop(case["index"], "fb")[:2])
    if gate is None or feedback is None:
        print(f"# {name}: no phase margin")
        return None
    waves.emit(f"pm_{name}_deg", min(gate, feedback))
    return min(gate, feedback)


def overload_case(case):
    """The OVR break, with the sink's current; the margin and the gain margins."""
    name = case["name"]
    sink = waves.column(case["op"], "clamp_sink", case["path"])[0]
    waves.emit(f"clamp_{name}_ua", sink * 1e6)
    least = SINK_LEAST[case["mode"]]
    if sink < least:
        raise waves.WaveError(f"{case['path']}: the sink carries {sink * 1e6:.3g} uA, "
                              f"under the {least * 1e6:g} uA that holds its loop closed")
    return break_margin(name, "ovr", *break_loop(case["index"], "ovr")[:2])


def step_damping():
    """Damping ratio of the least damped pole pair after each load step."""
    folder = waves.run_dir()
    for index, (table, path) in enumerate(numbered(folder, "step_op", "step_count")):
        level = waves.column(table, "step_level", path)[0]
        if level not in MODES:
            raise waves.WaveError(f"{path}: MODE level {level} is neither 0 nor 1")
        name = f"{MODES[level]}_{load_label(waves.column(table, 'step_current', path)[0])}"
        path = folder / f"step{index}.txt"
        wave = waves.read(path)
        time = waves.column(wave, "time", path)
        step = waves.column(wave, "v(step)", path)
        start = measure.first_crossing(time, step, 0.01)
        end = measure.first_crossing(time, step, 0.99, start)

        # a rising load pulls the output down first
        waves.emit(f"zeta_{name}", measure.damping_ratio(time, waves.column(wave, "v(vout)", path),
                                                          start, end, time[-1], -1))


def emit_worst(figure, margins, missing):
    if missing:
        print(f"# {figure} not given: no margin at {', '.join(missing)}")
        return
    waves.emit(figure, measure.worst(margins, "min"))


def main():
    groups = (*RANGES, "fast_light")
    margins = {group: [] for group in groups}
    missing = {group: [] for group in groups}
    local = {loop: {"margins": [], "missing": [], "gains": []} for loop in ("clamp", "keeper")}
    for case in cases():
        waves.emit(f"vout_{case['name']}_v", waves.column(case["op"], "v(vout)", case["path"])[0])
        if case["breaks"] == ("ovr",):
            margin, gains = overload_case(case)
            record = local["clamp" if case["mode"] == "retention" else "keeper"]
            record["gains"] += gains
            if margin is None:
                record["missing"].append(case["name"])
            else:
                record["margins"].append(margin)
            continue
        margin = main_case(case)
        if case["in_range"]:
            group = case["mode"]
        elif case["light"]:
            group = "fast_light"
        else:
            continue
        if margin is None:
            missing[group].append(case["name"])
        else:
            margins[group].append(margin)

    # rows: each mode over its load range, both modes together, and fast mode below its range
    for mode in RANGES:
        emit_worst(f"pm_{mode}_deg", margins[mode], missing[mode])
    emit_worst("pm_deg", margins["fast"] + margins["retention"], missing["fast"] + missing["retention"])
    if not margins["fast_light"] and not missing["fast_light"]:
        raise waves.WaveError("the case table holds no fast case below 0.1 mA")
    emit_worst("pm_fast_light_deg", margins["fast_light"], missing["fast_light"])

    # the output clamp's loop in retention and the keeper's in fast mode, each broken at OVR
    for loop_name, mode in (("clamp", "retention"), ("keeper", "fast")):
        record = local[loop_name]
        if not record["margins"] and not record["missing"]:
            raise waves.WaveError(f"the case table holds no OVR break in {mode} mode")
        emit_worst(f"pm_{loop_name}_deg", record["margins"], record["missing"])
        if not record["gains"]:
            raise waves.WaveError(f"the {loop_name} loop's phase never reaches -180 deg in the sweep")
        waves.emit(f"gm_{loop_name}_db", measure.worst(record["gains"], "min"))

    step_damping()


if __name__ == "__main__":
    waves.run_post(main, "stability_post")
