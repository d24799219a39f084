#!/usr/bin/env python3
"""Run a block testbench at the signoff corners and tabulate what it prints."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pandrop import kit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RESULT = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# (figure, corner, low, high); None leaves that side open
LIMITS = {
    "bias_bank": [
        ("pbias_diode_fast_ua", "tt", 0.9, 1.1),
        ("pfol_diode_fast_ua", "tt", 1.8, 2.2),
        ("pbias_diode_retention_na", "tt", 13.5, 16.5),
        ("pfol_diode_retention_na", "tt", 45.0, 55.0),
        ("supply_off_na", "tt", None, 50.0),
    ] + [
        (f"{node}_{mode}_margin_mv", corner, 0.0, None)
        for node in ("pbias", "pfol")
        for mode in ("fast", "retention")
        for corner in CORNERS
    ],
    # feed-forward across the upper string keeps the FB pole out of the loop
    "divider": [
        ("ratio_1khz", corner, 0.49, 0.51) for corner in CORNERS
    ] + [
        (f"phase_{band}_deg", corner, -10.0, 10.0) for band in ("1mhz", "5mhz") for corner in CORNERS
    ],
}

# Off-segment leakage must stay under a tenth of the retention diode current.
LEAKAGE = {"bias_bank": [("pbias_leak_na", "pbias_diode_retention_na"),
                         ("pfol_leak_na", "pfol_diode_retention_na")]}


class BenchError(RuntimeError):
    pass


def compose(deck, corner):
    """Place the corner's model header right after the deck's title line."""
    title, _, body = deck.read_text().partition("\n")
    return f"{title}\n{kit.header(corner)}{body}"


def run(block, corner, out):
    deck = ROOT / "benches" / "blocks" / f"{block}_tb.sp"
    if not deck.is_file():
        raise BenchError(f"no testbench {deck}")
    folder = out / block / corner
    folder.mkdir(parents=True, exist_ok=True)
    composed = folder / "run.sp"
    composed.write_text(compose(deck, corner))

    # The deck includes cells/ by a path relative to the project root.
    try:
        done = subprocess.run(["ngspice", "-b", str(composed)], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{block} at {corner}: ngspice timed out") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{block} at {corner}: ngspice exit {done.returncode}, see {folder / 'run.log'}")
    return parse(log, block, corner, folder / "run.log")


def parse(log, block, corner, where):
    lines = log.splitlines()
    marker = f"{block} results"
    if marker not in lines:
        raise BenchError(f"{block} at {corner}: no '{marker}' block in {where}")
    for line in lines:
        if re.search(r"\berror\b|measure.*failed|singular|timestep too small", line, re.I):
            raise BenchError(f"{block} at {corner}: '{line.strip()}' in {where}")

    figures = {}
    for line in lines[lines.index(marker) + 1:]:
        line = line.strip()
        if not line or line.startswith("Note:"):
            continue
        found = RESULT.match(line)
        if not found:
            raise BenchError(f"{block} at {corner}: cannot read '{line}' in {where}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"{block} at {corner}: '{line}' is not a number in {where}") from None
        if not math.isfinite(value):
            raise BenchError(f"{block} at {corner}: {line} in {where}")
        figures[found.group(1)] = value
    if not figures:
        raise BenchError(f"{block} at {corner}: empty results in {where}")
    return figures


def judge(block, results):
    failures = []
    for name, corner, low, high in LIMITS.get(block, []):
        if corner not in results:
            continue
        if name not in results[corner]:
            failures.append(f"{name} at {corner}: not printed")
            continue
        value = results[corner][name]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{name} at {corner}: {value:.4g} outside [{low}, {high}]")
    for leak, diode in LEAKAGE.get(block, []):
        for corner, figures in results.items():
            if leak not in figures or diode not in figures:
                failures.append(f"{leak} or {diode} at {corner}: not printed")
            elif abs(figures[leak]) > 0.1 * abs(figures[diode]):
                failures.append(f"{leak} at {corner}: {figures[leak]:.4g} exceeds a tenth of {diode}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="block name, run from benches/blocks/<block>_tb.sp")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeatable); all three by default")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "blocks",
                        help="run folder")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    out = args.out.resolve()

    # two ngspice processes at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(run, args.block, corner, out) for corner in corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    names = list(results[corners[0]])
    for corner in corners[1:]:
        if list(results[corner]) != names:
            raise BenchError(f"{args.block}: {corner} printed a different set of results")
    width = max(len(name) for name in names)
    print(f"{'':{width}}" + "".join(f"{corner:>12}" for corner in corners))
    for name in names:
        print(f"{name:{width}}" + "".join(f"{results[c][name]:12.4g}" for c in corners))

    failures = judge(args.block, results)
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        return 1
    print(f"{args.block}: all limits met at {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
