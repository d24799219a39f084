"""Start-up time to within 1 %, peak output and the early step after EN."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

BAND = 0.01
FINAL_SPAN = 1e-6
TARGET = 1.2
REGULATED = 0.04


def enable_time(time, enable):
    """50 % crossing of the EN pin, rising."""
    level = 0.5 * max(enable)
    for index in range(1, len(time)):
        if enable[index - 1] < level <= enable[index]:
            share = (level - enable[index - 1]) / (enable[index] - enable[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise waves.WaveError("EN never rises")


def figures(name, prefix):
    path = waves.run_dir() / name
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    start = enable_time(time, waves.column(table, "v(en)", path))
    waves.emit(f"{prefix}peak_v", max(vout))
    waves.emit(f"{prefix}vout_100ns_v", waves.at(time, vout, start + 100e-9))
    waves.emit(f"{prefix}final_v", vout[-1])

    settle = settled(name, time, vout, start)
    if settle is not None:
        waves.emit(f"{prefix}settle_us", settle * 1e6)


def settled(name, time, vout, start):
    """Time from start to within BAND of the settled output, or None if it never regulates."""
    # Settling is judged against the settled output, because the static error
    # belongs to the regulation rows. The last microsecond must be flat first.
    tail = waves.window(time, vout, time[-1] - FINAL_SPAN, time[-1])
    final = waves.mean(time, vout, time[-1] - FINAL_SPAN, time[-1])
    if max(tail) - min(tail) > 0.1 * BAND * final:
        raise waves.WaveError(f"{name}: output still moving at the end of the record")

    # An output in dropout settles too, but it has not started up: no time is given.
    if abs(final - TARGET) > REGULATED * TARGET:
        print(f"# {name}: output ends at {final:.4g} V, not regulated near {TARGET} V; no settling time")
        return None
    return measure.settling_time(time, vout, final, BAND, start)


def main():
    figures("start_5ma.txt", "")
    figures("start_100ua.txt", "listed_100ua_")
    figures("start_late_bias.txt", "listed_late_bias_")


if __name__ == "__main__":
    waves.run_post(main, "startup_post")
