"""Testbench post scripts on synthetic waveforms with known figures."""

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write(folder, name, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_post_with_notes(script, folder):
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True,
    )
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            notes.append(line)
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, notes


def run_post(script, folder):
    code, figures, _ = run_post_with_notes(script, folder)
    return code, figures


def startup_wave(settle_tau, final, edge=1e-6, step=5e-9, end=8e-6):
    rows = []
    time = 0.0
    while time <= end + 1e-12:
        enable = 1.8 * min(1.0, max(0.0, (time - edge + 5e-9) / 10e-9))
        vout = 0.0 if time < edge else final * (1 - math.exp(-(time - edge) / settle_tau))
        rows.append((time, vout, enable, -1e-3))
        time += step
    return rows


def run_startup(folder, tau_5ma, final_5ma):
    """The startup post on a 5 mA start given here, a 0.15 us start at 0.1 mA and a 0.4 us late-bias start."""
    columns = ["time", "v(vout)", "v(en)", "i(VSUP)"]
    write(folder, "start_5ma.txt", columns, startup_wave(tau_5ma, final_5ma))
    write(folder, "start_100ua.txt", columns, startup_wave(0.15e-6, 1.2))
    write(folder, "start_late_bias.txt", columns, startup_wave(0.4e-6, 1.2, end=10e-6))
    return run_post("startup_post.py", folder)


def test_startup_settles_against_the_settled_output(tmp_path):
    # EN crosses 50 % at 1 us exactly; first-order rise to 1 % takes 4.605 tau
    code, figures = run_startup(tmp_path, 0.3e-6, 1.19)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(4.605 * 0.3, rel=0.01)
    assert figures["listed_100ua_settle_us"] == pytest.approx(4.605 * 0.15, rel=0.01)
    assert figures["listed_late_bias_settle_us"] == pytest.approx(4.605 * 0.4, rel=0.01)
    assert figures["peak_v"] == pytest.approx(1.19, abs=1e-4)
    assert figures["vout_100ns_v"] == pytest.approx(1.19 * (1 - math.exp(-1 / 3)), rel=0.01)


def test_startup_refuses_an_output_still_moving(tmp_path):
    code, _ = run_startup(tmp_path, 3e-6, 1.2)
    assert code != 0


def step_wave(dip, bump):
    rows = []
    for index in range(6001):
        time = index * 10e-9
        vout = 1.2
        if 20e-6 <= time < 40e-6:
            vout -= dip * math.exp(-(time - 20e-6) / 2e-6) * min(1, (time - 20e-6) / 0.5e-6)
        if time >= 40e-6:
            vout += bump * math.exp(-(time - 40e-6) / 2e-6) * min(1, (time - 40e-6) / 0.5e-6)
        rows.append((time, vout))
    return rows


def write_retention_step(folder, decay=2e-6, name="retention_step.txt"):
    """A retention step response that rings at 0.5 MHz: up at 2 us, down at 32 us."""
    rows = []
    omega = 2 * math.pi * 0.5e6
    for index in range(6201):
        time = index * 10e-9
        vout = 1.2
        for edge, sign in ((2e-6, -1.0), (32e-6, 1.0)):
            if time > edge:
                vout += sign * 0.01 * math.exp(-(time - edge) / decay) * math.cos(omega * (time - edge))
        rows.append((time, vout))
    write(folder, name, ["time", "v(vout)"], rows)


def write_load_steps(folder, step_rows, no_load_rows=None):
    write(folder, "step.txt", ["time", "v(vout)"], step_rows)
    write(folder, "step_fast_edge.txt", ["time", "v(vout)"], step_wave(0.010, 0.030))
    write(folder, "step_no_load.txt", ["time", "v(vout)"], no_load_rows or step_wave(0.100, 0.300))
    write_retention_step(folder)


def test_load_step_undershoot_and_release(tmp_path):
    write_load_steps(tmp_path, step_wave(0.120, 0.050))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    dip = 0.120 * math.exp(-0.25)
    assert figures["undershoot_mv"] == pytest.approx(dip * 1e3, rel=0.01)
    assert figures["release_overshoot_mv"] == pytest.approx(50 * math.exp(-0.25), rel=0.01)
    assert figures["listed_5ma_10ns_undershoot_mv"] == pytest.approx(10 * math.exp(-0.25), rel=0.01)
    assert figures["release_peak_v"] == pytest.approx(1.2 + 0.050 * math.exp(-0.25), abs=0.5e-3)
    assert figures["listed_5ma_10ns_release_peak_v"] == pytest.approx(1.2 + 0.030 * math.exp(-0.25), abs=0.5e-3)


def test_load_step_release_peak_is_after_the_release(tmp_path):
    # a start-up bump before the step must not count, and the peak is absolute, not the overshoot
    rows = [(time, vout + (0.3 if time < 5e-6 else 0.0)) for time, vout in step_wave(0.120, 0.050)]
    write_load_steps(tmp_path, [(time, vout - 0.1) for time, vout in rows])
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    assert figures["release_peak_v"] == pytest.approx(1.1 + 0.050 * math.exp(-0.25), abs=0.5e-3)


def plateau(level, start, stop):
    """1.2 V with a flat top at level from start to stop after the release, and 10 ns steps."""
    return [(index * 10e-9, level if start <= index * 10e-9 - 40e-6 < stop else 1.2) for index in range(6001)]


@pytest.mark.parametrize("start, stop", [(1e-6, 4e-6), (0.5e-6, 9.5e-6)])
def test_load_step_time_above_the_limit_after_a_release_to_no_load(tmp_path, start, stop):
    write_load_steps(tmp_path, step_wave(0.120, 0.050), plateau(1.5, start, stop))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    assert figures["listed_no_load_release_peak_v"] == pytest.approx(1.5)
    assert figures["listed_no_load_above_1v32_us"] == pytest.approx((stop - start) * 1e6, abs=0.02)


def test_load_step_release_below_the_limit_spends_no_time_above(tmp_path):
    # 1.2 V plus 0.3 V exp(-0.25) peaks above 1.32 V, 1.2 V plus 0.1 V does not
    write_load_steps(tmp_path, step_wave(0.120, 0.050), step_wave(0.100, 0.100))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    assert figures["listed_no_load_above_1v32_us"] == 0.0
    write_load_steps(tmp_path, step_wave(0.120, 0.050))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert figures["listed_no_load_above_1v32_us"] > 0


def test_load_step_short_no_load_record_fails(tmp_path):
    write_load_steps(tmp_path, step_wave(0.120, 0.050), plateau(1.5, 1e-6, 4e-6)[:5000])
    assert run_post("load_step_post.py", tmp_path)[0] != 0


def test_load_step_missing_file_fails(tmp_path):
    write(tmp_path, "step.txt", ["time", "v(vout)"], step_wave(0.120, 0.050))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code != 0


def test_load_step_retention_ringing(tmp_path):
    write_load_steps(tmp_path, step_wave(0.120, 0.050))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    expected = 100 * math.exp(-math.pi / (2 * math.pi * 0.5e6 * 2e-6))
    assert figures["retention_step_up_ring_pct"] == pytest.approx(expected, rel=0.03)
    assert figures["retention_step_down_ring_pct"] == pytest.approx(expected, rel=0.03)
    assert figures["retention_step_up_excursion_mv"] == pytest.approx(10, rel=0.01)
    assert figures["retention_step_down_excursion_mv"] == pytest.approx(10, rel=0.01)


def test_load_step_without_the_retention_step_fails(tmp_path):
    write_load_steps(tmp_path, step_wave(0.120, 0.050))
    (tmp_path / "retention_step.txt").unlink()
    assert run_post("load_step_post.py", tmp_path)[0] != 0


def test_load_step_short_retention_record_fails(tmp_path):
    # a record that ends before the down window has its final span
    write_load_steps(tmp_path, step_wave(0.120, 0.050))
    rows = [line for line in (tmp_path / "retention_step.txt").read_text().splitlines()[:5001]]
    (tmp_path / "retention_step.txt").write_text("\n".join(rows) + "\n")
    assert run_post("load_step_post.py", tmp_path)[0] != 0


def post_module(script):
    spec = importlib.util.spec_from_file_location(script, ROOT / "benches" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# columns by the post's own probe names, so that a renamed net is one edit
REGULATION_PROBES = post_module("regulation_post").PROBES
REGULATION_COLUMNS = ["i-sweep", "v(vout)"] + [REGULATION_PROBES[label] for label in
                                              ("x", "cs", "gate_fast", "gate_ret", "clamp")]


def regulation_rows(first, step, count, vout, x, clamp):
    """Fast gate 0.5 V and retention gate 0.6 V over x; vout, x and clamp are functions of k."""
    return [(first + k * step, vout(k), x(k), 1.5, x(k) + 0.5, x(k) + 0.6, clamp(k)) for k in range(count)]


REGULATION_POST = post_module("regulation_post")
LIGHT_COLUMNS = ["v-sweep", "v(vout)"] + [REGULATION_PROBES[label] for label in
                                          ("x", "cs", "gate_fast", "gate_ret", "clamp")] + [
    REGULATION_POST.LIGHT_SINK, REGULATION_POST.LIGHT_REFERENCE]
LIGHT_LOADS = [0, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6]


def write_fast_light(folder, vout=lambda load: 1.2, sink=lambda load: 1.1 * load, loads=LIGHT_LOADS,
                     columns=LIGHT_COLUMNS):
    """The no-load sweep in fast mode, by index, with x at 0.6 V less 1 kOhm times the load."""
    rows = [(index, vout(load), 0.6 - 1e3 * load, 1.5, 1.1 - 1e3 * load, 1.8, 0.0, sink(load), load)
            for index, load in enumerate(loads)]
    write(folder, "fast_light.txt", columns, rows)


def write_regulation(folder, fast_vout=lambda k: 1.2, retention_vout=lambda k: 1.2):
    write(folder, "fast.txt", REGULATION_COLUMNS,
          regulation_rows(100e-6, 98e-6, 51, fast_vout, lambda k: 0.6, lambda k: 0.0))
    write(folder, "retention.txt", REGULATION_COLUMNS,
          regulation_rows(1e-6, 3.98e-6, 51, retention_vout, lambda k: 0.8, lambda k: 0.0))


def test_regulation_fast_light_error_is_the_worst_of_its_sweep(tmp_path):
    # 1.5 V at no load falling by 3 mV per uA towards 1.2 V, as a leaking pass device gives
    write_regulation(tmp_path)
    write_fast_light(tmp_path, vout=lambda load: 1.2 + 0.3 * max(0.0, 1 - load / 100e-6) ** 2,
                     sink=lambda load: 1.1 * load + 2e-12)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code == 0
    assert figures["fast_light_error_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["fast_light_noload_vout_v"] == pytest.approx(1.5)
    assert figures["fast_light_noload_x_v"] == pytest.approx(0.6)
    assert figures["fast_light_noload_gate_fast_v"] == pytest.approx(1.1)
    assert figures["fast_light_noload_gate_ret_v"] == pytest.approx(1.8)
    assert figures["fast_light_noload_sink_na"] == pytest.approx(0.002, rel=1e-3)
    assert figures["fast_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_regulation_fast_light_error_below_the_target(tmp_path):
    # an output that sags at 0.1 mA counts by its magnitude
    write_regulation(tmp_path)
    write_fast_light(tmp_path, vout=lambda load: 1.2 - 0.12 * load / 100e-6)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code == 0
    assert figures["fast_light_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_regulation_without_the_light_sweep_fails(tmp_path):
    write_regulation(tmp_path)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code != 0
    assert "fast_light_error_pct" not in figures


@pytest.mark.parametrize("missing", [REGULATION_POST.LIGHT_SINK, REGULATION_POST.LIGHT_REFERENCE, "v(vout)",
                                     REGULATION_PROBES["gate_fast"]])
def test_regulation_light_sweep_missing_column_fails(tmp_path, missing):
    write_regulation(tmp_path)
    write_fast_light(tmp_path, columns=[name if name != missing else "other" for name in LIGHT_COLUMNS])
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code != 0
    assert "fast_light_error_pct" not in figures


@pytest.mark.parametrize("loads", [LIGHT_LOADS[1:], LIGHT_LOADS[:-1], [1e-9] + LIGHT_LOADS[1:]])
def test_regulation_light_sweep_must_run_from_no_load_to_full(tmp_path, loads):
    write_regulation(tmp_path)
    write_fast_light(tmp_path, loads=loads)
    assert run_post("regulation_post.py", tmp_path)[0] != 0


def test_regulation_light_sweep_refuses_a_mirror_that_sinks_at_no_load(tmp_path):
    write_regulation(tmp_path)
    write_fast_light(tmp_path, sink=lambda load: 1.1 * load + 50e-9)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code != 0
    assert "fast_light_error_pct" not in figures


def test_regulation_worst_error_over_each_sweep(tmp_path):
    columns = REGULATION_COLUMNS
    fast = regulation_rows(100e-6, 98e-6, 51, lambda k: 1.2 - 0.03 * k / 50, lambda k: 0.6, lambda k: 1e-9)
    retention = regulation_rows(1e-6, 3.98e-6, 51, lambda k: 1.21 - 0.005 * k / 50, lambda k: 0.8, lambda k: 0.0)
    write(tmp_path, "fast.txt", columns, fast)
    write(tmp_path, "retention.txt", columns, retention)
    write_fast_light(tmp_path)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code == 0
    assert figures["fast_error_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["retention_error_pct"] == pytest.approx(100 * 0.01 / 1.2, rel=1e-6)
    assert figures["retention_heavy_gate_fast_v"] == pytest.approx(1.3)
    assert figures["retention_heavy_gate_ret_v"] == pytest.approx(1.4)
    assert figures["fast_light_x_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("fast_sign, retention_sign", [(1, 1), (-1, -1), (1, -1)])
def test_regulation_clamp_current_is_the_largest_magnitude(tmp_path, fast_sign, retention_sign):
    # fast: 3 uA at the light end falling to zero; retention: a 40 uA bump in the middle
    def fast_clamp(k):
        return fast_sign * 3e-6 * max(0, 10 - k) / 10

    def retention_clamp(k):
        return retention_sign * 40e-6 * max(0.0, 1 - abs(k - 25) / 5)

    write(tmp_path, "fast.txt", REGULATION_COLUMNS,
          regulation_rows(100e-6, 98e-6, 51, lambda k: 1.2, lambda k: 0.6, fast_clamp))
    write(tmp_path, "retention.txt", REGULATION_COLUMNS,
          regulation_rows(1e-6, 3.98e-6, 51, lambda k: 1.2, lambda k: 0.8, retention_clamp))
    write_fast_light(tmp_path)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code == 0
    assert figures["fast_clamp_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["retention_clamp_ua"] == pytest.approx(40.0, rel=1e-6)


def test_regulation_refuses_a_short_sweep(tmp_path):
    columns = REGULATION_COLUMNS
    short = regulation_rows(100e-6, 49e-6, 51, lambda k: 1.2, lambda k: 0.6, lambda k: 0.0)
    write(tmp_path, "fast.txt", columns, short)
    write(tmp_path, "retention.txt", columns, short)
    write_fast_light(tmp_path)
    code, _ = run_post("regulation_post.py", tmp_path)
    assert code != 0


def test_regulation_missing_clamp_fails(tmp_path):
    columns = REGULATION_COLUMNS[:-1] + ["other"]
    write(tmp_path, "fast.txt", columns,
          regulation_rows(100e-6, 98e-6, 51, lambda k: 1.2, lambda k: 0.6, lambda k: 0.0))
    write(tmp_path, "retention.txt", columns,
          regulation_rows(1e-6, 3.98e-6, 51, lambda k: 1.2, lambda k: 0.8, lambda k: 0.0))
    write_fast_light(tmp_path)
    code, _ = run_post("regulation_post.py", tmp_path)
    assert code != 0


def test_psrr_reads_the_ratio_at_each_frequency(tmp_path):
    rows = []
    for index in range(121):
        freq = 1e3 * 10 ** (index / 24)
        # 30 dB plateau with a pole at 50 kHz, as VIN over VOUT
        ratio = 10 ** (30 / 20) / complex(1, freq / 50e3)
        rows.append((freq, ratio.real, ratio.imag))
    write(tmp_path, "psrr.txt", ["frequency", "rejection", "rejection"], rows)
    code, figures = run_post("psrr_post.py", tmp_path)
    assert code == 0
    expected = 30 - 10 * math.log10(1 + (100e3 / 50e3) ** 2)
    assert figures["db_100k"] == pytest.approx(expected, abs=0.05)
    assert figures["db_1m"] == pytest.approx(30 - 10 * math.log10(1 + 400), abs=0.05)


WAKE_COLUMNS = ["time", "v(vout)", "v(en)", "v(mode)", "i(VSUP)", "v(xdut.gate_fast)", "v(xdut.gate_ret)", "v(xdut.xloop.x)"]
WAKE_MODE_EDGES = [25e-6, 45e-6, 60e-6, 140e-6]

# (name, edge, dip, bump): each MODE edge gets its own dip 0.1 us and bump 0.3 us after it
WAKE_TRANSIENTS = [
    ("mode_fall_100ua", 25e-6, 0.100, 0.020),
    ("mode_rise_100ua", 45e-6, 0.010, 0.015),
    ("mode_fall_200ua", 60e-6, 0.140, 0.030),
    ("mode_rise_200ua", 140e-6, 0.020, 0.025),
]


def wake_vout(time, transients):
    if time < 1e-6 or time > 160.05e-6:
        return 0.0
    vout = 1.2
    if 100e-6 <= time < 120e-6:
        vout += 0.03  # retention at 1 uA sits 2.5 % high
    if 81e-6 <= time < 82e-6:
        vout += 0.06  # release peak, 1.26 V
    for _, edge, dip, bump in transients:
        points = [(edge, 0.0), (edge + 0.1e-6, -dip), (edge + 0.3e-6, bump), (edge + 1e-6, 0.0)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time < t1:
                vout += v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return vout


def wake_rows(mode_edges=WAKE_MODE_EDGES, transients=WAKE_TRANSIENTS):
    rows = []
    for index in range(16501):
        time = index * 10e-9
        high = sum(1 for edge in mode_edges if time >= edge + 5e-9) % 2 == 0
        rows.append((time, wake_vout(time, transients), 1.8, 1.8 if high else 0.0, -1e-3, 1.0, 1.8, 0.6))
    return rows


def test_wake_worst_settled_error_and_mode_edges(tmp_path):
    write(tmp_path, "wake.txt", WAKE_COLUMNS, wake_rows())
    code, figures = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["error_retention_1ua_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["error_fast_rx_2ma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["release_peak_v"] == pytest.approx(1.26)
    for name, _, dip, bump in WAKE_TRANSIENTS:
        assert figures[f"{name}_dip_v"] == pytest.approx(1.2 - dip, abs=1e-6)
        assert figures[f"{name}_peak_v"] == pytest.approx(1.2 + bump, abs=1e-6)

    # back within 4 % on the rise from the dip to the bump, or never left
    assert figures["mode_fall_100ua_recovery_us"] == pytest.approx(0.1 + 0.2 * (0.100 - 0.048) / 0.120, rel=1e-5)
    assert figures["mode_fall_200ua_recovery_us"] == pytest.approx(0.1 + 0.2 * (0.140 - 0.048) / 0.170, rel=1e-5)
    assert figures["mode_rise_100ua_recovery_us"] == 0.0


def test_wake_recovery_missing_when_vout_stays_out(tmp_path):
    # after the 200 uA MODE fall VOUT stays 5 % low to the end of the phase
    transients = WAKE_TRANSIENTS[:2] + [("mode_fall_200ua", 60e-6, 0.140, -0.060)] + WAKE_TRANSIENTS[3:]
    rows = [(time, vout - (0.06 if 60.3e-6 <= time <= 80e-6 else 0.0), *rest)
            for time, vout, *rest in wake_rows(transients=transients)]
    write(tmp_path, "wake.txt", WAKE_COLUMNS, rows)
    code, figures = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert "mode_fall_200ua_recovery_us" not in figures
    assert figures["mode_fall_200ua_dip_v"] == pytest.approx(1.06, abs=1e-6)
    assert "mode_fall_100ua_recovery_us" in figures


@pytest.mark.parametrize("mode_edges", [
    [30e-6, 120e-6],                    # the earlier profile, one fall and one rise
    [25e-6, 45e-6, 60e-6],              # a MODE edge short
    [25e-6, 45e-6, 62e-6, 140e-6],      # one edge late
])
def test_wake_refuses_mode_edges_off_the_profile(tmp_path, mode_edges):
    write(tmp_path, "wake.txt", WAKE_COLUMNS, wake_rows(mode_edges=mode_edges))
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


def test_wake_missing_file_fails(tmp_path):
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


def test_startup_gives_no_time_for_an_output_in_dropout(tmp_path):
    code, figures = run_startup(tmp_path, 0.1e-6, 0.04)
    assert code == 0
    assert "settle_us" not in figures
    assert figures["peak_v"] == pytest.approx(0.04, abs=1e-4)
    assert figures["listed_100ua_settle_us"] == pytest.approx(4.605 * 0.15, rel=0.01)


QUIESCENT_COLUMNS = ["time", "v(vout)", "supply", "load"]


def quiescent_rows(own):
    """Supply = load + own current in four settled windows, as in the deck's load schedule."""
    # (end of window, load, own current)
    schedule = [(20e-6, 100e-6, own[0]), (50e-6, 5e-3, own[1]), (100e-6, 1e-6, own[2]),
                (150e-6, 200e-6, own[3])]
    rows = []
    for index in range(301):
        time = index * 0.5e-6
        load, current = next((load, current) for end, load, current in schedule if time <= end)
        rows.append((time, 1.2, load + current, load))
    return rows


def powerdown_rows(held, current):
    """VOUT held, and a supply current that alternates by 2 uA from step to step."""
    rows = []
    for index in range(1001):
        ringing = 1e-6 if index % 2 else -1e-6
        rows.append((index * 20e-9, held, current + ringing))
    return rows


def run_quiescent(folder, own, columns=QUIESCENT_COLUMNS, powerdown=(0.05e-6, 0.3e-6), held=(0.0, 1.2)):
    write(folder, "quiescent.txt", columns, quiescent_rows(own))
    for name, vout, current in zip(("vout_zero", "vout_high"), held, powerdown):
        write(folder, f"powerdown_{name}.txt", ["time", "v(vout)", "supply"], powerdown_rows(vout, current))
    return run_post("quiescent_post.py", folder)


@pytest.mark.parametrize("own, fast, retention", [
    ((104e-6, 98e-6, 6.0e-6, 6.5e-6), 104, 6.5),
    ((98e-6, 104e-6, 6.5e-6, 6.0e-6), 104, 6.5),
])
def test_quiescent_is_supply_less_load_worst_of_each_mode(tmp_path, own, fast, retention):
    code, figures = run_quiescent(tmp_path, own)
    assert code == 0
    assert figures["fast_ua"] == pytest.approx(fast, rel=1e-6)
    assert figures["retention_ua"] == pytest.approx(retention, rel=1e-6)
    assert figures["fast_5ma_ua"] == pytest.approx(own[1] * 1e6, rel=1e-6)


@pytest.mark.parametrize("zero, high", [(0.05e-6, 0.3e-6), (0.4e-6, 0.1e-6), (-0.2e-6, 0.1e-6)])
def test_quiescent_powerdown_with_vout_held(tmp_path, zero, high):
    code, figures = run_quiescent(tmp_path, (104e-6, 98e-6, 6.0e-6, 6.5e-6), powerdown=(zero, high))
    assert code == 0
    assert figures["powerdown_vout_zero_ua"] == pytest.approx(abs(zero) * 1e6, rel=1e-4)
    assert figures["powerdown_vout_high_ua"] == pytest.approx(abs(high) * 1e6, rel=1e-4)
    assert figures["powerdown_ua"] == pytest.approx(max(abs(zero), abs(high)) * 1e6, rel=1e-4)


def test_quiescent_powerdown_vout_not_held_fails(tmp_path):
    code, _ = run_quiescent(tmp_path, (104e-6, 98e-6, 6.0e-6, 6.5e-6), held=(0.0, 1.1))
    assert code != 0


@pytest.mark.parametrize("missing", ["supply", "load"])
def test_quiescent_missing_current_fails(tmp_path, missing):
    columns = [("other" if name == missing else name) for name in QUIESCENT_COLUMNS]
    code, _ = run_quiescent(tmp_path, (104e-6, 98e-6, 6.0e-6, 6.5e-6), columns)
    assert code != 0


def test_quiescent_missing_powerdown_run_fails(tmp_path):
    run_quiescent(tmp_path, (104e-6, 98e-6, 6.0e-6, 6.5e-6))
    (tmp_path / "powerdown_vout_high.txt").unlink()
    code, _ = run_post("quiescent_post.py", tmp_path)
    assert code != 0


# Stability post: each break a two-pole loop T = A0 / ((1 + s/p1)(1 + s/p3)) with
# the pole p3 made by a conductance and capacitance at the break. The post must
# recover T from the two probe runs and give its margin.
GATE_CONDUCTANCE = 20e-6

# the deck's case table: name, MODE level, load, Rz multiple, in range, current
# forced into VOUT and loop code (1 for the gate and FB breaks, 2 for OVR)
STABILITY_CASES = [
    ("fast_100ua", 1, 100e-6, 1, True, 0, 1),
    ("fast_200ua", 1, 200e-6, 1, True, 0, 1),
    ("fast_500ua", 1, 500e-6, 1, True, 0, 1),
    ("fast_1ma", 1, 1e-3, 1, True, 0, 1),
    ("fast_2ma", 1, 2e-3, 1, True, 0, 1),
    ("fast_5ma", 1, 5e-3, 1, True, 0, 1),
    ("retention_1ua", 0, 1e-6, 1, True, 0, 1),
    ("retention_200ua", 0, 200e-6, 1, True, 0, 1),
    ("retention_1ua_into6ua", 0, 1e-6, 1, False, 6e-6, 2),
    ("fast_0ua", 1, 0.0, 1, False, 0, 1),
    ("fast_10ua", 1, 10e-6, 1, False, 0, 1),
    ("fast_50ua", 1, 50e-6, 1, False, 0, 1),
    ("fast_0ua_keeper", 1, 0.0, 1, False, 0, 2),
    ("fast_10ua_keeper", 1, 10e-6, 1, False, 0, 2),
    ("fast_50ua_keeper", 1, 50e-6, 1, False, 0, 2),
    ("fast_100ua_rz2_listed", 1, 100e-6, 2, False, 0, 1),
    ("fast_5ma_rz2_listed", 1, 5e-3, 2, False, 0, 1),
]
CASE_INDEX = {case[0]: index for index, case in enumerate(STABILITY_CASES)}
CLAMP = CASE_INDEX["retention_1ua_into6ua"]
LIGHT = ["fast_0ua", "fast_10ua", "fast_50ua"]

# load steps: name, MODE level, load, damping ratio
STEPS = [("fast_100ua", 1, 100e-6, 0.3), ("fast_5ma", 1, 5e-3, 0.5), ("retention_200ua", 0, 200e-6, 0.7),
         ("fast_0ua", 1, 0.0, 0.6)]


def unity_crossing(magnitude, low, high=12.0):
    """Frequency where a falling |T(f)| passes 1, by bisection on log f."""
    low = math.log10(low)
    for _ in range(200):
        middle = (low + high) / 2
        if magnitude(10 ** middle) > 1:
            low = middle
        else:
            high = middle
    return 10 ** low


def two_pole(a0, f1, f3):
    """T(f), its admittances at the break and the margin from the closed form."""
    cap = GATE_CONDUCTANCE / (2 * math.pi * f3)

    def admittances(freq):
        s = 2j * math.pi * freq
        y_left, y_right = GATE_CONDUCTANCE, s * cap
        gain = -a0 * (y_left + y_right) / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f3)))
        return y_left, y_right, gain

    unity = unity_crossing(lambda f: a0 / math.hypot(1, f / f1) / math.hypot(1, f / f3), f1)
    margin = 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f3))
    return admittances, margin


def three_pole(a0, pole):
    """Three equal poles: T(f), its admittances, the margin and the gain margin 20 log(8 / a0)."""
    cap = GATE_CONDUCTANCE / (2 * math.pi * pole)

    def admittances(freq):
        s = 2j * math.pi * freq
        y_left, y_right = GATE_CONDUCTANCE, s * cap
        return y_left, y_right, -a0 * (y_left + y_right) / (1 + s / (2 * math.pi * pole)) ** 3

    unity = unity_crossing(lambda f: a0 / (1 + (f / pole) ** 2) ** 1.5, pole / 100)
    margin = 180 - 3 * math.degrees(math.atan(unity / pole))
    return admittances, margin, 20 * math.log10(8 / a0)


def write_break(folder, wire, index, admittances, sign=1, extra=False):
    from pandrop import loop
    freqs = [100 * 10 ** (k / 100) for k in range(701)]
    first, second = [], []
    for f in freqs:
        v_r1, i_1, v_r2, i_2 = loop.two_runs(*admittances(f))
        # the probe current flows from the driven side into the driving one, against the wire current
        row = (f, v_r1.real, v_r1.imag, -sign * i_1.real, -sign * i_1.imag)
        first.append(row + ((-100.0, 0.0, -1.0, 0.0) if extra else ()))
        second.append((f, v_r2.real, v_r2.imag, -sign * i_2.real, -sign * i_2.imag))
    names = ["probe_v", "probe_i"] + (["v(xdut.x)", "v(fb_amp)"] if extra else [])
    write(folder, f"{wire}_first{index}.txt", ["frequency"] + [name for name in names for _ in range(2)], first)
    write(folder, f"{wire}_second{index}.txt", ["frequency", "probe_v", "probe_v", "probe_i", "probe_i"], second)


def step_response(zeta, frequency=2e6):
    """The output after a load rise at 50 ns with a 10 ns edge: a second-order fall of 5 mV."""
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    rows = []
    for k in range(1026):
        time = k * 2e-9
        edge = min(1.0, max(0.0, (time - 50e-9) / 10e-9))
        delay = time - 60e-9
        fall = 0.0
        if delay > 0:
            envelope = math.exp(-zeta * omega * delay)
            fall = 1 - envelope * (math.cos(damped * delay)
                                   + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * delay))
        rows.append((time, 1.2 - 5e-3 * fall, edge))
    return rows


def write_stability(folder, loops, sign=1, cases=STABILITY_CASES, feedback=None, clamp=None,
                    clamp_sink=2.5e-6, steps=STEPS, keeper=None, keeper_sink=80e-6):
    """Probe runs and op files of every case; FB breaks default to a loop with a pole at 10 MHz.

    An OVR break is the clamp's loop in retention and the keeper's in fast
    mode; keeper maps a case index to its own loop.
    """
    feedback = feedback or {}
    keeper = keeper or {}
    clamp = clamp or three_pole(4.0, 0.3e6)[0]
    for index, (_, mode, load, rz, _, force, code) in enumerate(cases):
        if code == 2 and mode == 0:
            write_break(folder, "ovr", index, clamp, sign)
        elif code == 2:
            write_break(folder, "ovr", index, keeper.get(index, three_pole(2.0, 0.1e6)[0]), sign)
        else:
            write_break(folder, "gate", index, loops[index], sign, extra=True)
            write_break(folder, "fb", index, feedback.get(index, two_pole(1000.0, 1e3, 10e6)[0]), sign)
        write(folder, f"op{index}.txt",
              ["gate_pass", "v(vout)", "clamp_sink", "case_count", "case_mode", "case_load", "case_force",
               "case_loop", "case_rz"],
              [(1.1, 1.2, (clamp_sink if mode == 0 else keeper_sink) if code == 2 else 0.0, len(cases), mode,
                load, force, code, rz)])
    for index, (_, mode, load, zeta) in enumerate(steps):
        write(folder, f"step_op{index}.txt", ["vsup", "v(vout)", "step_count", "step_level", "step_current"],
              [(1.8, 1.2, len(steps), mode, load)])
        write(folder, f"step{index}.txt", ["time", "v(vout)", "v(step)"], step_response(zeta))


def stability_loops(f3_by_case):
    loops, margins = [], []
    for f3 in f3_by_case:
        admittances, margin = two_pole(1000.0, 1e3, f3)
        loops.append(admittances)
        margins.append(margin)
    return loops, margins


def f3_table(default=2e6, **by_name):
    return [by_name.get(name, default) for name, *_ in STABILITY_CASES]


def margins_of(margins, mode):
    return [margin for margin, (name, level, _, _, in_range, _, _) in zip(margins, STABILITY_CASES)
            if in_range and level == (1 if mode == "fast" else 0)]


@pytest.mark.parametrize("f3_by_case", [
    # worst in fast mode at 0.2 mA, then in retention at 1 uA
    f3_table(fast_100ua=1.5e6, fast_200ua=0.6e6, retention_1ua=1e6, retention_200ua=3e6),
    f3_table(fast_100ua=1.5e6, fast_5ma=0.9e6, retention_1ua=0.5e6, retention_200ua=1e6),
    # the same with the unequal values of each mode swapped
    f3_table(fast_100ua=0.6e6, fast_200ua=1.5e6, retention_1ua=3e6, retention_200ua=1e6),
    f3_table(fast_100ua=0.9e6, fast_5ma=1.5e6, retention_1ua=1e6, retention_200ua=0.5e6),
])
def test_stability_margin_at_the_gate_worst_of_each_mode(tmp_path, f3_by_case):
    loops, margins = stability_loops(f3_by_case)
    write_stability(tmp_path, loops)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    fast, retention = margins_of(margins, "fast"), margins_of(margins, "retention")
    assert figures["pm_fast_deg"] == pytest.approx(min(fast), abs=0.2)
    assert figures["pm_retention_deg"] == pytest.approx(min(retention), abs=0.2)
    assert figures["pm_deg"] == pytest.approx(min(fast + retention), abs=0.2)
    assert min(fast) != pytest.approx(min(retention), abs=1)
    assert figures["pm_fast_100ua_deg"] == pytest.approx(margins[0], abs=0.2)
    assert figures["pm_fast_100ua_gate_deg"] == pytest.approx(margins[0], abs=0.2)
    assert figures["a1_fast_5ma_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["cgate_fast_100ua_pf"] == pytest.approx(
        GATE_CONDUCTANCE / (2 * math.pi * f3_by_case[0]) * 1e12, rel=1e-5)
    index = CASE_INDEX["retention_1ua"]
    assert figures["p3_retention_1ua_mhz"] == pytest.approx(f3_by_case[index] / 1e6, rel=1e-5)
    assert figures["vout_retention_1ua_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("gate_f3, feedback_f3", [(0.6e6, 2e6), (2e6, 0.6e6)])
def test_stability_takes_the_worse_break(tmp_path, gate_f3, feedback_f3):
    # fast_200ua is the worst case of fast mode at whichever break is the worse
    loops, _ = stability_loops(f3_table(fast_200ua=gate_f3))
    feedback_loop, feedback_margin = two_pole(1000.0, 1e3, feedback_f3)
    gate_margin = two_pole(1000.0, 1e3, gate_f3)[1]
    write_stability(tmp_path, loops, feedback={CASE_INDEX["fast_200ua"]: feedback_loop})
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    worse = min(gate_margin, feedback_margin)
    assert worse < two_pole(1000.0, 1e3, 2e6)[1] - 10
    assert figures["pm_fast_200ua_gate_deg"] == pytest.approx(gate_margin, abs=0.2)
    assert figures["pm_fast_200ua_fb_deg"] == pytest.approx(feedback_margin, abs=0.2)
    assert figures["pm_fast_200ua_deg"] == pytest.approx(worse, abs=0.2)
    assert figures["pm_fast_deg"] == pytest.approx(worse, abs=0.2)
    assert figures["pm_deg"] == pytest.approx(worse, abs=0.2)
    assert figures["pm_retention_deg"] == pytest.approx(two_pole(1000.0, 1e3, 2e6)[1], abs=0.2)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_stability_feedback_break_must_be_whole(tmp_path, damage):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops)
    path = tmp_path / "fb_second2.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "pm_fast_deg" not in figures and "pm_deg" not in figures


@pytest.mark.parametrize("listed", ["fast_100ua_rz2_listed", "fast_5ma_rz2_listed"])
def test_stability_listed_case_does_not_count(tmp_path, listed):
    # the listed case has by far the worst margin, and then no crossing at all
    loops, margins = stability_loops(f3_table(**{listed: 0.1e6}))
    write_stability(tmp_path, loops)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    assert figures[f"pm_{listed}_deg"] == pytest.approx(margins[CASE_INDEX[listed]], abs=0.2)
    assert figures[f"pm_{listed}_deg"] < figures["pm_deg"] - 20
    assert figures["pm_fast_deg"] == pytest.approx(min(margins_of(margins, "fast")), abs=0.2)
    assert figures["pm_deg"] == pytest.approx(figures["pm_fast_deg"])

    loops[CASE_INDEX[listed]], _ = two_pole(0.5, 1e3, 1e6)
    write_stability(tmp_path, loops)
    code, figures, notes = run_post_with_notes("stability_post.py", tmp_path)
    assert code == 0
    assert f"pm_{listed}_deg" not in figures
    assert {"pm_fast_deg", "pm_retention_deg", "pm_deg"} <= set(figures)
    assert any(note.startswith(f"# {listed}_gate: no phase margin") for note in notes)


def test_stability_reversed_probe_current_is_refused(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops, sign=-1)
    code, figures = run_post("stability_post.py", tmp_path)
    assert not {"pm_fast_deg", "pm_retention_deg", "pm_deg"} & set(figures)


@pytest.mark.parametrize("case, mode, other", [
    ("retention_1ua", "retention", "fast"),
    ("fast_500ua", "fast", "retention"),
])
def test_stability_in_range_case_without_crossing_gives_no_margin(tmp_path, case, mode, other):
    loops, margins = stability_loops(f3_table())
    loops[CASE_INDEX[case]], _ = two_pole(0.5, 1e3, 1e6)
    write_stability(tmp_path, loops)
    code, figures, notes = run_post_with_notes("stability_post.py", tmp_path)
    assert code == 0
    assert f"pm_{mode}_deg" not in figures and "pm_deg" not in figures
    assert figures[f"pm_{other}_deg"] == pytest.approx(min(margins_of(margins, other)), abs=0.2)
    assert f"# pm_deg not given: no margin at {case}" in notes
    assert f"# pm_{mode}_deg not given: no margin at {case}" in notes


def test_stability_missing_run_fails(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops)
    (tmp_path / "gate_second3.txt").unlink()
    code, _ = run_post("stability_post.py", tmp_path)
    assert code != 0


def test_stability_case_table_and_files_must_agree(tmp_path):
    loops, _ = stability_loops(f3_table())

    # an op file short of the count the deck wrote
    write_stability(tmp_path, loops)
    (tmp_path / f"op{len(STABILITY_CASES) - 1}.txt").unlink()
    assert run_post("stability_post.py", tmp_path)[0] != 0

    # one case more than the count
    write_stability(tmp_path, loops)
    (tmp_path / f"op{len(STABILITY_CASES)}.txt").write_text((tmp_path / "op0.txt").read_text())
    assert run_post("stability_post.py", tmp_path)[0] != 0

    # a MODE level that is neither low nor high, and a loop code the deck has not
    for column, value in ((1, 0.5), (6, 3)):
        garbled = [list(case) for case in STABILITY_CASES]
        garbled[2][column] = value
        for extra in tmp_path.glob("op*.txt"):
            extra.unlink()
        write_stability(tmp_path, loops, cases=garbled)
        assert run_post("stability_post.py", tmp_path)[0] != 0


# the output clamp's loop at OVR

def test_stability_clamp_loop_margins(tmp_path):
    loops, _ = stability_loops(f3_table())
    clamp, margin, gain_margin = three_pole(4.0, 0.3e6)
    write_stability(tmp_path, loops, clamp=clamp)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    assert 10 < margin < 30
    assert figures["pm_clamp_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["gm_clamp_db"] == pytest.approx(gain_margin, abs=0.05)
    assert figures["pm_retention_1ua_into6ua_ovr_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["clamp_retention_1ua_into6ua_ua"] == pytest.approx(2.5)

    # the clamp case counts for no row
    assert figures["pm_retention_deg"] == pytest.approx(two_pole(1000.0, 1e3, 2e6)[1], abs=0.2)


def test_stability_clamp_must_conduct(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops, clamp_sink=0.1e-6)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "pm_clamp_deg" not in figures


def test_stability_clamp_without_gain_margin_fails(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops, clamp=two_pole(1000.0, 1e3, 2e6)[0])
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "gm_clamp_db" not in figures


@pytest.mark.parametrize("worst", ["fast_0ua_keeper", "fast_50ua_keeper"])
def test_stability_keeper_loop_at_ovr(tmp_path, worst):
    # the keeper's OVR cases give their own worst figures and leave the clamp's and the rows alone
    loops, _ = stability_loops(f3_table())
    slow, slow_margin, slow_gain = three_pole(2.0, 0.1e6)
    fast, fast_margin, fast_gain = three_pole(6.0, 0.1e6)
    keeper = {CASE_INDEX[worst]: fast}
    write_stability(tmp_path, loops, keeper=keeper)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    assert fast_margin < slow_margin - 10 and fast_gain < slow_gain - 5
    assert figures[f"pm_{worst}_ovr_deg"] == pytest.approx(fast_margin, abs=0.2)
    assert figures["pm_keeper_deg"] == pytest.approx(fast_margin, abs=0.2)
    assert figures["gm_keeper_db"] == pytest.approx(fast_gain, abs=0.05)
    assert figures[f"clamp_{worst}_ua"] == pytest.approx(80.0)
    assert figures["pm_clamp_deg"] == pytest.approx(three_pole(4.0, 0.3e6)[1], abs=0.2)
    assert figures["pm_fast_deg"] == pytest.approx(two_pole(1000.0, 1e3, 2e6)[1], abs=0.2)


def test_stability_keeper_must_hold(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops, keeper_sink=1e-6)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "pm_keeper_deg" not in figures


@pytest.mark.parametrize("worst", LIGHT)
def test_stability_light_load_row(tmp_path, worst):
    # the worst light case sets pm_fast_light_deg by its worse break, and no other row
    loops, margins = stability_loops(f3_table(**{worst: 0.7e6}))
    feedback_loop, feedback_margin = two_pole(1000.0, 1e3, 0.5e6)
    write_stability(tmp_path, loops, feedback={CASE_INDEX[worst]: feedback_loop})
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    gate_margin = margins[CASE_INDEX[worst]]
    assert feedback_margin < gate_margin - 3
    assert figures[f"pm_{worst}_gate_deg"] == pytest.approx(gate_margin, abs=0.2)
    assert figures["pm_fast_light_deg"] == pytest.approx(feedback_margin, abs=0.2)
    assert figures["pm_fast_deg"] == pytest.approx(two_pole(1000.0, 1e3, 2e6)[1], abs=0.2)
    assert figures["pm_deg"] == pytest.approx(figures["pm_fast_deg"])


def test_stability_light_load_without_crossing_gives_no_row(tmp_path):
    loops, _ = stability_loops(f3_table())
    loops[CASE_INDEX["fast_10ua"]], _ = two_pole(0.5, 1e3, 1e6)
    write_stability(tmp_path, loops)
    code, figures, notes = run_post_with_notes("stability_post.py", tmp_path)
    assert code == 0
    assert "pm_fast_light_deg" not in figures
    assert "# pm_fast_light_deg not given: no margin at fast_10ua" in notes
    assert {"pm_fast_deg", "pm_deg"} <= set(figures)


# damping of the load steps

def test_stability_step_damping(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code == 0
    for name, _, _, zeta in STEPS:
        assert figures[f"zeta_{name}"] == pytest.approx(zeta, abs=0.02)


def test_stability_step_rising_output_is_refused(tmp_path):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops)
    rows = [(time, 2.4 - vout, edge) for time, vout, edge in step_response(0.3)]
    write(tmp_path, "step1.txt", ["time", "v(vout)", "v(step)"], rows)
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "zeta_fast_5ma" not in figures


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_edge"])
def test_stability_step_must_be_whole(tmp_path, damage):
    loops, _ = stability_loops(f3_table())
    write_stability(tmp_path, loops)
    path = tmp_path / "step2.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = "1.0e-06 nan 1.0"
        path.write_text("\n".join(lines) + "\n")
    else:
        write(tmp_path, "step2.txt", ["time", "v(vout)", "v(step)"],
              [(time, vout, 0.0) for time, vout, _ in step_response(0.3)])
    code, figures = run_post("stability_post.py", tmp_path)
    assert code != 0
    assert "zeta_retention_200ua" not in figures
