"""Supply rejection at 100 kHz and 1 MHz, VIN pin to VOUT."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import waves  # noqa: E402


def main():
    path = waves.run_dir() / "psrr.txt"
    table = waves.read(path)
    freq = [value.real for value in waves.column(table, "frequency", path)]
    ratio = waves.column(table, "rejection", path)
    magnitude = [abs(value) for value in ratio]
    for name, target in (("db_100k", 100e3), ("db_1m", 1e6), ("db_10k", 10e3)):
        waves.emit(name, 20 * math.log10(waves.at(freq, magnitude, target)))
    waves.emit("db_worst", 20 * math.log10(min(magnitude)))


if __name__ == "__main__":
    waves.run_post(main, "psrr_post")
