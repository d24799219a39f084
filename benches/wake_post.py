"""Figures of the wake cycle: worst settled error, and the output after each MODE edge and load release."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

TARGET = 1.2
BAND = 0.04
SETTLED = [
    ("fast_rx_2ma", 9.5e-6),
    ("fast_rx_5ma", 15.5e-6),
    ("fast_100ua", 24.5e-6),
    ("retention_100ua", 44.5e-6),
    ("fast_100ua_again", 54.5e-6),
    ("fast_200ua", 59.5e-6),
    ("retention_200ua", 79.5e-6),
    ("retention_1ua", 119.5e-6),
    ("retention_200ua_again", 139.5e-6),
    ("fast_200ua_again", 149.5e-6),
    ("fast_rx_again", 159.5e-6),
]

# MODE edges as in the deck, each with the end of its phase
MODE_EDGES = [
    ("mode_fall_100ua", "fall", 25e-6, 45e-6),
    ("mode_rise_100ua", "rise", 45e-6, 55e-6),
    ("mode_fall_200ua", "fall", 60e-6, 80e-6),
    ("mode_rise_200ua", "rise", 140e-6, 150e-6),
]
EDGE_TOLERANCE = 0.1e-6
START = (1e-6, 10e-6)
RELEASE = (80e-6, 120e-6)
RETENTION_STEP = (120e-6, 140e-6)


def mode_edges(time, mode):
    """Times and directions of MODE crossing half its high level."""
    half = max(mode) / 2
    edges = []
    for index in range(len(time) - 1):
        low, high = mode[index], mode[index + 1]
        if (low < half) != (high < half):
            share = (half - low) / (high - low)
            when = time[index] + share * (time[index + 1] - time[index])
            edges.append(("rise" if high > low else "fall", when))
    return edges


def check_mode_edges(time, mode, path):
    found = mode_edges(time, mode)
    expected = [(direction, when) for _, direction, when, _ in MODE_EDGES]
    if len(found) != len(expected) or any(
        direction != want or abs(when - at) > EDGE_TOLERANCE
        for (direction, when), (want, at) in zip(found, expected)
    ):
        listed = ", ".join(f"{direction} at {when * 1e6:.3f} us" for direction, when in found)
        raise waves.WaveError(f"{path}: MODE edges are {listed or 'none'}, not those of the profile")


def recovery(name, time, vout, start, end):
    """Time from an event until VOUT stays within 4 % of 1.2 V, inside the phase."""
    picked = [(t, v) for t, v in zip(time, vout) if start <= t <= end]
    try:
        settle = measure.settling_time([t for t, _ in picked], [v for _, v in picked], TARGET, BAND, start)
    except ValueError:
        print(f"# {name}: VOUT not back within 4 % before {end * 1e6:g} us")
        return
    waves.emit(f"{name}_recovery_us", settle * 1e6)


def main():
    path = waves.run_dir() / "wake.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    check_mode_edges(time, waves.column(table, "v(mode)", path), path)

    errors = {}
    for name, when in SETTLED:
        errors[name] = abs(waves.at(time, vout, when) - TARGET) / TARGET * 100
        waves.emit(f"error_{name}_pct", errors[name])
    waves.emit("error_pct", max(errors.values()))

    # output after each MODE edge, within its phase
    for name, _, start, end in MODE_EDGES:
        phase = waves.window(time, vout, start, end)
        waves.emit(f"{name}_dip_v", min(phase))
        waves.emit(f"{name}_peak_v", max(phase))
        recovery(name, time, vout, start, end)

    # retention load release and the step back
    waves.emit("release_peak_v", max(waves.window(time, vout, *RELEASE)))
    recovery("release", time, vout, *RELEASE)
    waves.emit("retention_step_low_v", min(waves.window(time, vout, *RETENTION_STEP)))
    waves.emit("start_peak_v", max(waves.window(time, vout, *START)))
    waves.emit("vout_powerdown_end_v", vout[-1])


if __name__ == "__main__":
    waves.run_post(main, "wake_post")
