"""Testbench post scripts on synthetic waveforms with known figures."""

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


def run_post(script, folder):
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True,
    )
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def startup_wave(settle_tau, final, edge=1e-6, step=5e-9, end=8e-6):
    rows = []
    time = 0.0
    while time <= end + 1e-12:
        enable = 1.8 * min(1.0, max(0.0, (time - edge + 5e-9) / 10e-9))
        vout = 0.0 if time < edge else final * (1 - math.exp(-(time - edge) / settle_tau))
        rows.append((time, vout, enable, -1e-3))
        time += step
    return rows


def test_startup_settles_against_the_settled_output(tmp_path):
    columns = ["time", "v(vout)", "v(en)", "i(VSUP)"]
    # EN crosses 50 % at 1 us exactly; first-order rise to 1 % takes 4.605 tau
    write(tmp_path, "start_5ma.txt", columns, startup_wave(0.3e-6, 1.19))
    write(tmp_path, "start_100ua.txt", columns, startup_wave(0.15e-6, 1.2))
    code, figures = run_post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(4.605 * 0.3, rel=0.01)
    assert figures["listed_100ua_settle_us"] == pytest.approx(4.605 * 0.15, rel=0.01)
    assert figures["peak_v"] == pytest.approx(1.19, abs=1e-4)
    assert figures["vout_100ns_v"] == pytest.approx(1.19 * (1 - math.exp(-1 / 3)), rel=0.01)


def test_startup_refuses_an_output_still_moving(tmp_path):
    columns = ["time", "v(vout)", "v(en)", "i(VSUP)"]
    write(tmp_path, "start_5ma.txt", columns, startup_wave(3e-6, 1.2))
    write(tmp_path, "start_100ua.txt", columns, startup_wave(0.15e-6, 1.2))
    code, _ = run_post("startup_post.py", tmp_path)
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


def test_load_step_undershoot_and_release(tmp_path):
    write(tmp_path, "step.txt", ["time", "v(vout)"], step_wave(0.120, 0.050))
    write(tmp_path, "step_fast_edge.txt", ["time", "v(vout)"], step_wave(0.010, 0.030))
    code, figures = run_post("load_step_post.py", tmp_path)
    assert code == 0
    dip = 0.120 * math.exp(-0.25)
    assert figures["undershoot_mv"] == pytest.approx(dip * 1e3, rel=0.01)
    assert figures["release_overshoot_mv"] == pytest.approx(50 * math.exp(-0.25), rel=0.01)
    assert figures["listed_5ma_10ns_undershoot_mv"] == pytest.approx(10 * math.exp(-0.25), rel=0.01)


def test_regulation_worst_error_over_each_sweep(tmp_path):
    columns = ["i-sweep", "v(vout)", "v(xdut.xloop.x)", "v(xdut.xloop.xamp.cs)", "v(xdut.gate)",
               "v(xdut.xloop.xamp.d1)"]
    fast = [(100e-6 + k * 98e-6, 1.2 - 0.03 * k / 50, 0.6, 1.5, 1.1, 0.5) for k in range(51)]
    retention = [(1e-6 + k * 3.98e-6, 1.21 - 0.005 * k / 50, 0.8, 1.3, 1.3, 0.45) for k in range(51)]
    write(tmp_path, "fast.txt", columns, fast)
    write(tmp_path, "retention.txt", columns, retention)
    code, figures = run_post("regulation_post.py", tmp_path)
    assert code == 0
    assert figures["fast_error_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["retention_error_pct"] == pytest.approx(100 * 0.01 / 1.2, rel=1e-6)
    assert figures["fast_light_x_minus_diode_v"] == pytest.approx(0.1)


def test_regulation_refuses_a_short_sweep(tmp_path):
    columns = ["i-sweep", "v(vout)", "v(xdut.xloop.x)", "v(xdut.xloop.xamp.cs)", "v(xdut.gate)",
               "v(xdut.xloop.xamp.d1)"]
    short = [(100e-6 + k * 49e-6, 1.2, 0.6, 1.5, 1.1, 0.5) for k in range(51)]
    write(tmp_path, "fast.txt", columns, short)
    write(tmp_path, "retention.txt", columns, short)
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


def test_wake_worst_settled_error(tmp_path):
    rows = []
    for index in range(14501):
        time = index * 10e-9
        vout = 0.0 if time < 1e-6 or time > 140.05e-6 else 1.2
        if 60e-6 <= time < 100e-6:
            vout = 1.2 + 0.03  # retention at 1 uA sits 2.5 % high
        rows.append((time, vout, 1.8, 1.8, -1e-3, 1.0, 0.6))
    write(tmp_path, "wake.txt", ["time", "v(vout)", "v(en)", "v(mode)", "i(VSUP)", "v(xdut.gate)",
                                 "v(xdut.xloop.x)"], rows)
    code, figures = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["error_retention_1ua_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["error_fast_rx_2ma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["release_peak_v"] == pytest.approx(1.23)


def test_wake_missing_file_fails(tmp_path):
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


def test_startup_gives_no_time_for_an_output_in_dropout(tmp_path):
    columns = ["time", "v(vout)", "v(en)", "i(VSUP)"]
    write(tmp_path, "start_5ma.txt", columns, startup_wave(0.1e-6, 0.04))
    write(tmp_path, "start_100ua.txt", columns, startup_wave(0.15e-6, 1.2))
    code, figures = run_post("startup_post.py", tmp_path)
    assert code == 0
    assert "settle_us" not in figures
    assert figures["peak_v"] == pytest.approx(0.04, abs=1e-4)
    assert figures["listed_100ua_settle_us"] == pytest.approx(4.605 * 0.15, rel=0.01)
