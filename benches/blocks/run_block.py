#!/usr/bin/env python3
"""Run a block testbench at the signoff corners and tabulate its figures."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pandrop import kit, loop, measure, waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RESULT = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
VREF = 0.6

# (figure, corner, low, high); None leaves that side open
LIMITS = {
    "bias_bank": [
        # mirror ratios at tt, within 10 % of IBIAS/10, IBIAS/5, IBIAS/200,
        # IBIAS/667 and IBIAS/200; PRET has its boost only in the hold after
        # MODE falls, so in steady fast mode it is at its retention level
        ("pbias_diode_fast_ua", "tt", 0.9, 1.1),
        ("pfol_diode_fast_ua", "tt", 1.8, 2.2),
        ("pret_diode_fast_na", "tt", 45.0, 55.0),
        ("pbias_diode_retention_na", "tt", 13.5, 16.5),
        ("pret_diode_retention_na", "tt", 45.0, 55.0),
        ("supply_off_na", "tt", None, 50.0),
    ] + [
        (f"{node}_margin_mv", corner, 0.0, None)
        for node in ("pbias_fast", "pfol_fast", "pret_fast", "pbias_retention", "pret_retention")
        for corner in CORNERS
    ] + [
        # PFOL is pulled up in retention. Its 45 follower units must stay under
        # a hundredth of the specification's 8 uA retention current.
        ("follower_retention_ua", corner, None, 0.08) for corner in CORNERS
    ] + [
        # After MODE falls the fast bias must outlast the path swap by the time
        # x takes to re-centre, about five time constants of the 2.3 MHz fast
        # crossover. The retention follower must have its boost then, about
        # 2.7 times its retention current, and at least twice it.
        (name, corner, low, None)
        for name, low in (("pbias_hold_us", 0.35), ("pret_boost_held", 2.0))
        for corner in CORNERS
    ] + [
        # After MODE rises FAST_ON may start only once the tail and the fast
        # follower have settled, or the fast gate drops with a starved follower.
        ("fast_on_wait_us", corner, 0.0, None) for corner in CORNERS
    ] + [
        # The wake testbench moves the load 10 us after a MODE edge. The swap
        # may take half of that, so the loop has the other half to settle.
        (name, corner, None, 5.0) for name in ("pbias_drop_us", "fast_on_delay_us") for corner in CORNERS
    ] + [
        # Start-up must reach 1 % within the specification's 3 us. After READY
        # the soft-start takes about 1.6 us and the loop a few time constants.
        ("ready_us", corner, None, 1.0) for corner in CORNERS
    ] + [
        # With IBIAS late, READY must wait for it.
        ("ready_after_ibias_us", corner, 0.0, None) for corner in CORNERS
    ] + [
        # Neither path enable may rise before READY. 0.1 V keeps the drain
        # switches far below their threshold.
        (name, corner, None, 0.1)
        for name in ("fast_on_before_ready_v", "ret_on_before_ready_v", "fast_on_before_late_ready_v")
        for corner in CORNERS
    ],
    "core": [
        # tail and follower sources at tt, within 10 % of 6 tail units of
        # 0.5 uA, 42 PFOL units and 50 PRET units
        ("tail_fast_ua", "tt", 2.7, 3.3),
        ("tail_retention_ua", "tt", 0.135, 0.165),
        ("follower_fast_ua", "tt", 75.6, 92.4),
        ("follower_retention_ua", "tt", 2.25, 2.75),
    ] + [
        # The accuracy budget of the architecture gives line and load 0.8 % of
        # the output through the first stage, which needs 40 dB in fast mode.
        ("gain_fast_1khz_db", corner, 40.0, None) for corner in CORNERS
    ] + [
        # the operating point must be the enabled one, READY high
        (f"ready_{mode}_v", corner, 1.4, None) for mode in ("fast", "retention") for corner in CORNERS
    ] + [
        # the gate floor's own loop at the operating point it is loaded for
        ("pm_floor_deg", "ss_cold", 45.0, None),
    ],
    # feed-forward across the upper string keeps the FB pole out of the loop
    "divider": [
        ("ratio_1khz", corner, 0.49, 0.51) for corner in CORNERS
    ] + [
        (f"phase_{band}_deg", corner, -10.0, 10.0) for band in ("1mhz", "5mhz") for corner in CORNERS
    ],
    # the reference must reach 1 % within the 3 us that start-up is given
    "soft_start": [("ramp_99_us", corner, None, 3.0) for corner in CORNERS],
    # with the gate at VIN the pass device must leak less than the lightest
    # retention load takes with the divider (1 uA + 2 uA)
    "pass_stage": [("leakage_ua", corner, None, 3.0) for corner in CORNERS],
}

# Off-segment leakage must stay under a tenth of the retention diode current.
LEAKAGE = {"bias_bank": [("pbias_leak_na", "pbias_diode_retention_na"),
                         ("pret_leak_na", "pret_diode_retention_na")]}


class BenchError(RuntimeError):
    pass


def compose(deck, header, base=ROOT):
    """Place a model header right after the deck's title line, with its includes made absolute.

    base is the folder that the deck's relative includes start from.
    """
    title, _, body = deck.read_text().partition("\n")
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {(base / fields[1]).resolve()}"
        lines.append(line)
    return f"{title}\n{header}" + "\n".join(lines) + "\n"


def simulate(text, folder):
    """Run one composed deck in its own folder and return its standard output.

    Model warnings come on standard error after the results. They stay in the
    run log and are checked for errors, but are not read as results.
    """
    # Clear the folder first, so that a waveform left by an earlier run cannot
    # stand in for one that this run failed to write.
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice timed out in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode}, see {folder / 'run.log'}")
    check_log(log, folder / "run.log")
    return done.stdout


def check_log(log, where):
    for line in log.splitlines():
        if re.search(r"\berror\b|measure.*failed|singular|timestep too small", line, re.I):
            raise BenchError(f"'{line.strip()}' in {where}")


def soft_start_figures(folder, vdd):
    path = folder / "soft_start.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    ramp = waves.column(table, "v(vref_ss)", path)
    edge = measure.first_crossing(time, waves.column(table, "v(en)", path), vdd / 2)
    return {
        "ramp_63_us": (measure.first_crossing(time, ramp, VREF * (1 - math.exp(-1)), edge) - edge) * 1e6,
        "ramp_99_us": (measure.first_crossing(time, ramp, VREF * 0.99, edge) - edge) * 1e6,
        "reset_mv": waves.mean(time, ramp, edge - 0.5e-6, edge) * 1e3,
    }


def gate_sweep(path, vdd):
    table = waves.read(path)
    gate = waves.column(table, "v-sweep", path)
    if abs(gate[0]) > 1e-6 or abs(gate[-1] - vdd) > 1e-3:
        raise BenchError(f"{path}: gate sweep runs {gate[0]:g} V to {gate[-1]:g} V, not 0 V to {vdd:g} V")
    return table, gate


def pass_stage_figures(folder, vdd):
    path = folder / "fast.txt"
    fast, gate = gate_sweep(path, vdd)
    current = waves.column(fast, "pass", path)

    path = folder / "retention.txt"
    retention, retention_gate = gate_sweep(path, vdd)
    retention_current = waves.column(retention, "pass", path)
    retention_device = waves.column(retention, "retention", path)

    clamp = folder / "clamp.txt"
    sink = waves.read(clamp)
    return {
        "gate_for_5ma_v": measure.first_crossing(gate, current, 5e-3),
        "leakage_ua": current[-1] * 1e6,
        "retention_gate_for_200ua_v": measure.first_crossing(retention_gate, retention_current, 200e-6),
        "retention_leakage_ua": retention_device[-1] * 1e6,
        "clamp_at_0v7_ua": waves.at(waves.column(sink, "v-sweep", clamp),
                                    waves.column(sink, "sink", clamp), 0.7) * 1e6,
    }


def bias_bank_figures(folder, vdd):
    """Enable order and handover timing from the bias bank's waveforms."""
    path = folder / "bias_bank.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    signal = {name: waves.column(table, name, path) for name in (
        "v(en)", "v(mode)", "v(ready)", "v(fast_on)", "v(ret_on)", "tail", "follower", "pret_diode",
        "i(vlate_probe)", "v(ready_late)", "v(fast_on_late)")}

    def crossing(name, level, start=None):
        return measure.first_crossing(time, signal[name], level, start)

    def highest(name, start, end):
        return max(waves.window(time, signal[name], start, end))

    def settled(name, start, end):
        # settled within 1 % of the mean over the last 1.9 us before end
        final = waves.mean(time, signal[name], end - 1.9e-6, end)
        last = sum(moment <= end for moment in time)
        return start + measure.settling_time(time[:last], signal[name][:last], final, 0.01, start)

    # enable, READY and the late bank
    enable = crossing("v(en)", vdd / 2)
    ready = crossing("v(ready)", vdd / 2, enable)
    arrival = crossing("i(vlate_probe)", 5e-6)
    ready_late = crossing("v(ready_late)", vdd / 2, enable)

    # MODE falling: paths swap at once, the fast bias and PRET boost hold
    mode_fall = crossing("v(mode)", vdd / 2, enable)
    tail_fast = waves.mean(time, signal["tail"], mode_fall - 2e-6, mode_fall - 0.1e-6)
    pret_fast = waves.mean(time, signal["pret_diode"], mode_fall - 2e-6, mode_fall - 0.1e-6)
    fast_off = crossing("v(fast_on)", 0.1 * vdd, mode_fall)
    ret_on = crossing("v(ret_on)", 0.9 * vdd, mode_fall)
    drop = crossing("tail", tail_fast / 2, mode_fall)

    # MODE rising: fast bias first, then the paths
    mode_rise = crossing("v(mode)", vdd / 2, drop)
    disable = crossing("v(en)", vdd / 2, mode_rise)
    bias_ready = max(settled("tail", mode_rise, disable - 0.1e-6),
                     settled("follower", mode_rise, disable - 0.1e-6))

    return {
        "ready_us": (ready - enable) * 1e6,
        "fast_on_before_ready_v": highest("v(fast_on)", time[0], ready),
        "ret_on_before_ready_v": highest("v(ret_on)", time[0], ready),
        "ready_after_ibias_us": (ready_late - arrival) * 1e6,
        "fast_on_before_late_ready_v": highest("v(fast_on_late)", time[0], ready_late),
        "fast_off_us": (fast_off - mode_fall) * 1e6,
        "ret_on_us": (ret_on - mode_fall) * 1e6,
        "pbias_drop_us": (drop - mode_fall) * 1e6,
        "pbias_hold_us": (drop - max(fast_off, ret_on)) * 1e6,
        "pret_boost_held": waves.at(time, signal["pret_diode"], fast_off) / pret_fast,
        "fast_on_delay_us": (crossing("v(fast_on)", vdd / 2, mode_rise) - mode_rise) * 1e6,
        "fast_on_wait_us": (crossing("v(fast_on)", 0.1 * vdd, mode_rise) - bias_ready) * 1e6,
    }


def core_figures(folder, vdd):
    """Margins of the gate floor's own loop, broken between its sinks and its capacitor."""
    first_path, second_path = folder / "floor_first.txt", folder / "floor_second.txt"
    first, second = waves.read(first_path), waves.read(second_path)
    freq = waves.column(first, "frequency", first_path)
    if waves.column(second, "frequency", second_path) != freq:
        raise BenchError(f"{folder}: the two floor runs have different frequencies")

    # the probe current is read from the capacitor's side into the sinks', against the wire
    runs = [(waves.column(table, "v(floor_cap)", path), waves.column(table, "i(Vfloor_probe)", path))
            for table, path in ((first, first_path), (second, second_path))]
    (v_r1, i_1), (v_r2, i_2) = runs
    ratio = [loop.return_ratio(a, -b, c, -d)[0] for a, b, c, d in zip(v_r1, i_1, v_r2, i_2)]
    freq = [f.real for f in freq]

    # The capacitor closes this loop only above LEVEL's corner (330 kOhm and
    # 1 pF), so |T| rises from below 1 with a leading phase. We read the
    # margins from the peak of |T| upward, where T is close to positive real.
    peak = max(range(len(ratio)), key=lambda k: abs(ratio[k]))
    freq, ratio = freq[peak:], ratio[peak:]
    crossings = measure.loop_crossings(freq, ratio)
    gains = measure.gain_margins(freq, ratio)
    if not gains:
        # The phase can turn back just short of -180 deg near 1 GHz (ff_hot).
        gains = [measure.closest_gain_margin(freq, ratio)]
    worst = min(crossings, key=lambda point: point["pm_deg"])
    return {
        "pm_floor_deg": worst["pm_deg"],
        "fu_floor_mhz": worst["freq"] / 1e6,
        "gm_floor_db": min(gains),
    }


# blocks whose figures are taken from waveforms rather than printed by the deck
WAVEFORMS = {"soft_start": soft_start_figures, "pass_stage": pass_stage_figures,
             "bias_bank": bias_bank_figures, "core": core_figures}
# blocks that print results as well
PRINTED = {"bias_bank", "core"}


def figures(block, log, folder, vdd):
    where = folder / "run.log"
    if block not in WAVEFORMS:
        return parse(log, block, where)
    found = parse(log, block, where) if block in PRINTED else {}
    try:
        found.update(WAVEFORMS[block](folder, vdd))
    except (waves.WaveError, ValueError) as error:
        raise BenchError(f"{block}: {error}") from error
    return found


def run(block, corner, out):
    deck = ROOT / "benches" / "blocks" / f"{block}_tb.sp"
    if not deck.is_file():
        raise BenchError(f"no testbench {deck}")
    folder = out / block / corner
    try:
        log = simulate(compose(deck, kit.header(corner)), folder)
        return figures(block, log, folder, float(kit.corners()[corner]["vdd"]))
    except BenchError as error:
        raise BenchError(f"{block} at {corner}: {error}") from error


def parse(log, block, where):
    lines = log.splitlines()
    marker = f"{block} results"
    if marker not in lines:
        raise BenchError(f"{block}: no '{marker}' block in {where}")
    check_log(log, where)

    figures = {}
    for line in lines[lines.index(marker) + 1:]:
        line = line.strip()
        if not line or line.startswith("Note:"):
            continue
        found = RESULT.match(line)
        if not found:
            raise BenchError(f"{block}: cannot read '{line}' in {where}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"{block}: '{line}' is not a number in {where}") from None
        if not math.isfinite(value):
            raise BenchError(f"{block}: {line} in {where}")
        figures[found.group(1)] = value
    if not figures:
        raise BenchError(f"{block}: empty results in {where}")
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
        for corner, printed in results.items():
            if leak not in printed or diode not in printed:
                failures.append(f"{leak} or {diode} at {corner}: not printed")
            elif abs(printed[leak]) > 0.1 * abs(printed[diode]):
                failures.append(f"{leak} at {corner}: {printed[leak]:.4g} exceeds a tenth of {diode}")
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
