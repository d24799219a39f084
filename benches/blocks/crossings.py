#!/usr/bin/env python3
"""Run each block's testbench and the regulation bench at the crossings of the specification's ranges."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import run_block  # noqa: E402
from run_block import ROOT, BenchError, kit  # noqa: E402

# name, process, VIN, temperature, res and cap, the locked corner it starts from
CROSSINGS = [
    ("ss_cold_1v98", "ss", 1.98, 0, "high", "ss_cold"),
    ("ff_hot_1v62", "ff", 1.62, 85, "low", "ff_hot"),
    ("ss_cold_low_rc", "ss", 1.62, 0, "low", "ss_cold"),
    ("ff_hot_high_rc", "ff", 1.98, 85, "high", "ff_hot"),
]
BLOCKS = ["bias_bank", "divider", "soft_start", "pass_stage", "core"]
REGULATION = "regulation"
COLUMNS = ["block", "crossing", "figure", "value", "limit", "verdict", "reason"]
COMMAND = "make crossings"

BENCHES = {
    "bias_bank": "PBIAS, PFOL and PRET diode currents, load currents and margins in each mode and in "
                 "power-down, the PRET boost and the handover timing after each MODE edge, and the time "
                 "from EN to READY, with a second bank whose IBIAS arrives 2 us after EN, over an 80 us "
                 "transient",
    "divider": "FB over VOUT at 1 kHz, 1 MHz and 5 MHz with the INN gate as its load",
    "soft_start": "time from EN (1 kOhm, 10 ns edge) to 63 % and 99 % of VREF at VREF_SS, and VREF_SS "
                  "while EN is low; a fixed 0.25 pF MIM stands in for the INP gates (0.20 pF for the pair, "
                  "0.05 pF for the clamp comparator, 20 fF of wire, at tt)",
    "pass_stage": "gate voltage for 5 mA on the fast device and for 200 uA on the retention device, each "
                  "swept with the other gate at VIN (VOUT at 1.2 V, SENSE held at 1.2 V), leakage with both "
                  "gates at VIN and the retention device's own, and the clamp sink's current with OVR at 0.7 V",
    "core": "the core open loop in each mode with INN on INP (0.6 V), X loaded by 2.5 pF and both gates "
            "by 5 pF: tail current, X and the common source at balance, gain X/INN at 10 Hz and 1 kHz, "
            "and the active follower's source current",
    REGULATION: "worst output error in each mode over its load range, with the gate-range diagnostics, at "
                "the crossing's VIN",
}


def header(crossing):
    name, process, vdd, temp, passives, _ = crossing
    return kit.build(process, vdd, temp, passives, passives, label=name)


def block_limits(block):
    """Limits that the block must meet at every locked corner, so at every crossing too."""
    spans = {}
    for name, corner, low, high in run_block.LIMITS.get(block, []):
        spans.setdefault((name, low, high), set()).add(corner)
    return {name: (low, high) for (name, low, high), corners in spans.items()
            if corners == set(run_block.CORNERS)}


def regulation_limits(path=kit.LIMITS):
    """The specification's single-run rows on the regulation bench, by figure."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == REGULATION and "samples" not in row:
            found[figure] = (row.get("min"), row.get("max"))
    if not found:
        raise BenchError(f"{path}: no row on the regulation bench")
    return found


def parse_post(text, where):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = run_block.RESULT.match(line.strip())
        if not found:
            raise BenchError(f"cannot read '{line.strip()}' in {where}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise BenchError(f"'{line.strip()}' is not a number in {where}") from None
    if not figures:
        raise BenchError(f"no figures in {where}")
    return figures


def run_regulation(crossing, folder):
    deck = ROOT / "benches" / "regulation.sp"
    run_block.simulate(run_block.compose(deck, header(crossing), base=deck.parent), folder)

    # the post script finds its waveforms through SIGNOFF_DIR, as under signoff
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "benches/regulation_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"regulation_post exit {done.returncode}: {last}")
    return parse_post(done.stdout, folder / "post.log")


def run_one(block, crossing, out):
    folder = out / block / crossing[0]
    if block == REGULATION:
        return run_regulation(crossing, folder)
    deck = ROOT / "benches" / "blocks" / f"{block}_tb.sp"
    if not deck.is_file():
        raise BenchError(f"no testbench {deck.relative_to(ROOT)}")
    log = run_block.simulate(run_block.compose(deck, header(crossing)), folder)
    return run_block.figures(block, log, folder, crossing[2])


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:.4g} to {high:.4g}"
    return f"at least {low:.4g}" if low is not None else f"at most {high:.4g}"


def judge(block, crossing, figures, limits):
    """CSV rows for one run: every figure, with the limit and verdict where one applies."""
    rows = []
    bounds = dict(limits)
    notes = {}
    for leak, diode in run_block.LEAKAGE.get(block, []):
        if diode in figures:
            bounds[leak] = (None, 0.1 * abs(figures[diode]))
            notes[leak] = f" (a tenth of {diode})"
        else:
            bounds[leak] = None
    for name in [*figures, *(name for name in bounds if name not in figures)]:
        row = {"block": block, "crossing": crossing, "figure": name, "value": "",
               "limit": "", "verdict": "", "reason": ""}
        if name not in figures:
            row.update(verdict="failed", reason="not printed")
        else:
            value = figures[name]
            row["value"] = f"{value:.6g}"
            if name in bounds and bounds[name] is None:
                row.update(verdict="failed", reason="its limit's reference figure is not printed")
            elif name in bounds:
                low, high = bounds[name]
                row["limit"] = limit_text(low, high) + notes.get(name, "")
                inside = (low is None or value >= low) and (high is None or value <= high)
                row["verdict"] = "met" if inside else "missed"
        rows.append(row)
    return rows


def failure(block, crossing, reason):
    return {"block": block, "crossing": crossing, "figure": "run", "value": "", "limit": "",
            "verdict": "failed", "reason": reason}


def run_all(out, blocks):
    limits = {block: block_limits(block) for block in blocks}
    limits[REGULATION] = regulation_limits()
    order = [(block, crossing) for block in [*blocks, REGULATION] for crossing in CROSSINGS]

    # two ngspice processes at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_one, block, crossing, out) for block, crossing in order]
        rows = []
        for (block, crossing), job in zip(order, jobs):
            try:
                rows += judge(block, crossing[0], job.result(), limits[block])
            except (BenchError, kit.KitError, OSError, subprocess.TimeoutExpired) as error:
                rows.append(failure(block, crossing[0], str(error)))
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def readme(rows, blocks):
    names = [crossing[0] for crossing in CROSSINGS]
    lines = [
        "# Crossings run",
        "",
        "The locked corners pair slow transistors with cold, low supply and high passives, and fast "
        "transistors with hot, high supply and low passives. The specification's ranges also allow "
        "the crossings below, where one of those pairings is broken. Each crossing starts from a "
        "locked corner and changes either VIN or the passives, nothing else. At each crossing we run "
        "every block's own testbench (`benches/blocks/BLOCK_tb.sp`) once, and the regulation bench "
        "(`benches/regulation.sp` with `benches/regulation_post.py`) at the crossing's VIN only.",
        "",
        "These files are written by the command and are not edited by hand:",
        "",
        f"    {COMMAND}",
        "",
        "It runs outside CI and outside signoff, with the model header from `pandrop/kit.py`, at most "
        "two ngspice processes at once, one run folder for each run under `build/crossings/`. "
        "It exits with status 1 when a figure misses its limit or a run fails, after writing both files.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | VIN | Temperature | Res and cap | Starts from | Changed |",
        "|---|---|---|---|---|---|---|",
    ]
    locked = kit.corners()
    for name, process, vdd, temp, passives, corner in CROSSINGS:
        changed = "VIN" if float(locked[corner]["vdd"]) != vdd else "res and cap"
        lines.append(f"| {name} | {process} | {vdd:g} V | {temp:g} C | {passives} | {corner} | {changed} |")

    lines += ["", "## Testbenches", "",
              "| Block | What it gives |",
              "|---|---|",
              *(f"| {block} | {BENCHES[block]} |" for block in [*blocks, REGULATION] if block in BENCHES),
              "",
              "The regulation bench at the two VIN crossings repeats runs that the specification's rows "
              "already make at the locked corners, whose line range covers both ends of VIN. "
              "The passives crossings are new to it.",
              "", "## Figures", "",
              "Each figure's unit is the last part of its name. A limit is given where one applies at every "
              "locked corner: a block limit of `benches/blocks/run_block.py`, or for the regulation bench the "
              "specification's single-run rows. A value that misses its limit is marked (missed), and a "
              "crossing whose run failed reads failed."]
    for block in [*blocks, REGULATION]:
        own = [row for row in rows if row["block"] == block]
        figures = list(dict.fromkeys(row["figure"] for row in own if row["figure"] != "run"))
        lines += ["", f"### {block}", ""]
        lines.append("| Figure | Limit | " + " | ".join(names) + " |")
        lines.append("|---|---|" + "---|" * len(names))
        for figure in figures:
            cells = []
            limit = ""
            for name in names:
                match = [row for row in own if row["crossing"] == name and row["figure"] == figure]
                if not match:
                    ran = not any(row["crossing"] == name and row["figure"] == "run" for row in own)
                    cells.append("" if ran else "failed")
                    continue
                row = match[0]
                limit = limit or row["limit"]
                text = f"{float(row['value']):.4g}" if row["value"] else "none"
                if row["verdict"] in ("missed", "failed"):
                    text += f" ({row['verdict']})"
                cells.append(text)
            lines.append(f"| {figure} | {limit} | " + " | ".join(cells) + " |")
        for row in own:
            if row["figure"] == "run":
                lines.append(f"\nThe run at {row['crossing']} failed: {row['reason']}.")

    misses = [row for row in rows if row["verdict"] in ("missed", "failed")]
    lines += ["", "## Misses and failures", ""]
    if not misses:
        lines.append("Every figure with a limit met it at every crossing, and every run completed.")
    for row in misses:
        if row["verdict"] == "missed":
            lines.append(f"- {row['block']} {row['figure']} at {row['crossing']} is {float(row['value']):.4g}, "
                         f"against {row['limit']}.")
        else:
            lines.append(f"- {row['block']} {row['figure']} at {row['crossing']} failed: {row['reason']}.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "crossings", help="run folders")
    parser.add_argument("--record", type=pathlib.Path, default=ROOT / "runs" / "crossings",
                        help="folder for results.csv and README.md")
    args = parser.parse_args()

    rows = run_all(args.out.resolve(), BLOCKS)
    args.record.mkdir(parents=True, exist_ok=True)
    write_csv(rows, args.record / "results.csv")
    (args.record / "README.md").write_text(readme(rows, BLOCKS))

    missed = sum(row["verdict"] == "missed" for row in rows)
    failed = sum(row["verdict"] == "failed" for row in rows)
    print(f"crossings: {len(rows)} figures, {missed} missed, {failed} failed; see {args.record / 'README.md'}")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
