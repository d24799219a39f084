"""Phase margin at every 0 dB crossing of the loop broken at the pass gate."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import loop, measure, waves  # noqa: E402

# order as in the deck
CASES = [
    ("fast_100ua", "fast"),
    ("fast_5ma", "fast"),
    ("retention_1ua", "retention"),
    ("retention_200ua", "retention"),
    ("fast_1ua_listed", None),
    ("fast_10ua_listed", None),
    ("fast_50ua_listed", None),
    ("fast_100ua_rz2_listed", None),
    ("fast_5ma_rz2_listed", None),
]
LOW_FREQUENCY = 10e3


def case_loop(index):
    folder = waves.run_dir()
    first = waves.read(folder / f"first{index}.txt")
    second = waves.read(folder / f"second{index}.txt")
    freq = waves.column(first, "frequency")
    if waves.column(second, "frequency") != freq:
        raise waves.WaveError(f"case {index}: the two runs have different frequencies")
    v_r1 = waves.column(first, "v(gate_pass)")
    i_1 = [-value for value in waves.column(first, "i(VI)")]
    v_r2 = waves.column(second, "v(gate_pass)")
    i_2 = [-value for value in waves.column(second, "i(VI)")]
    ratio, left, right = zip(*(loop.return_ratio(*point) for point in zip(v_r1, i_1, v_r2, i_2)))
    freq = [f.real for f in freq]

    # first-stage gain X / FB with INP held by the soft-start capacitor
    x = waves.column(first, "v(xdut.x)")
    feedback = waves.column(first, "v(xdut.fb)")
    gain = abs(x[0] / feedback[0])
    return freq, list(ratio), list(left), list(right), gain


def main():
    worst = {"fast": [], "retention": []}
    unmeasured = set()
    for index, (name, mode) in enumerate(CASES):
        op = waves.read(waves.run_dir() / f"op{index}.txt")
        waves.emit(f"vout_{name}_v", waves.column(op, "v(vout)")[0])
        freq, ratio, left, right, gain = case_loop(index)
        waves.emit(f"a1_{name}_db", 20 * math.log10(gain))
        try:
            crossings = measure.loop_crossings(freq, ratio)
        except ValueError as error:
            # Out of regulation (dropout or leakage) the loop has no margin to
            # read. The case is reported, and its mode's row is left unmeasured.
            print(f"# {name}: no phase margin ({error})")
            if mode is not None:
                unmeasured.add(mode)
            continue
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
        if mode is not None:
            worst[mode].append(min(margins))
    for mode in ("fast", "retention"):
        if mode in unmeasured:
            print(f"# pm_{mode}_deg not given: a load end of this mode has no margin")
            continue
        waves.emit(f"pm_{mode}_deg", measure.worst(worst[mode], "min"))


if __name__ == "__main__":
    waves.run_post(main, "stability_post")
