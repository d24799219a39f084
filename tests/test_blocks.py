import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import run_block  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"


def copy_case(block, tmp_path, leave_out=()):
    for path in (CASES / block).iterdir():
        if path.name not in leave_out:
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


def test_compose_places_header_and_fixes_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include cells/a.spice\n.include /abs/b.spice\nR1 a 0 1k\n")
    text = run_block.compose(deck, "* header\n.temp 0\n", base=tmp_path / "root")
    assert text.splitlines() == [
        "title line", "* header", ".temp 0",
        f".include {tmp_path / 'root' / 'cells' / 'a.spice'}", ".include /abs/b.spice", "R1 a 0 1k",
    ]


def test_soft_start_ramp(tmp_path):
    # EN crosses 0.9 V at 1.005 us; the ramp starts from 3 mV with tau = 0.4 us
    figures = run_block.figures("soft_start", "", copy_case("soft_start", tmp_path), 1.8)
    tau = 0.4
    assert figures["ramp_63_us"] == pytest.approx(tau * math.log(0.597 / (0.6 * math.exp(-1))), rel=1e-3)
    assert figures["ramp_99_us"] == pytest.approx(tau * math.log(0.597 / 0.006), rel=1e-3)
    assert figures["reset_mv"] == pytest.approx(3.0, rel=1e-6)


def test_soft_start_without_an_edge(tmp_path):
    # at vdd = 4 V the 1.8 V EN never reaches half the supply
    with pytest.raises(run_block.BenchError, match="never reaches"):
        run_block.figures("soft_start", "", copy_case("soft_start", tmp_path), 4.0)


def test_soft_start_garbled(tmp_path):
    copy_case("soft_start", tmp_path)
    lines = (tmp_path / "soft_start.txt").read_text().splitlines()
    lines[300] = "4.5e-06 1.8 nan"
    (tmp_path / "soft_start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(run_block.BenchError, match="NaN"):
        run_block.figures("soft_start", "", tmp_path, 1.8)


def test_pass_stage_figures(tmp_path):
    # fast 10 mA at gate 0 falling linearly to 1 uA at 1.8 V; retention 1 mA
    # falling to 0.5 uA, its own device 0.4 uA at VIN; sink 1 mA/V
    figures = run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path), 1.8)
    assert figures["gate_for_5ma_v"] == pytest.approx(1.8 * (1 - 4.999e-3 / 10e-3), abs=1e-6)
    assert figures["leakage_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["retention_gate_for_200ua_v"] == pytest.approx(1.8 * 0.8005, abs=1e-6)
    assert figures["retention_leakage_ua"] == pytest.approx(0.4, rel=1e-6)
    assert figures["clamp_at_0v7_ua"] == pytest.approx(700.0, rel=1e-6)


def test_pass_stage_sweep_must_end_at_vin(tmp_path):
    with pytest.raises(run_block.BenchError, match="gate sweep"):
        run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path), 1.98)


@pytest.mark.parametrize("missing", ["fast.txt", "retention.txt", "clamp.txt"])
def test_pass_stage_missing_sweep(tmp_path, missing):
    with pytest.raises(run_block.BenchError, match=missing):
        run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path, [missing]), 1.8)


BIAS_LOG = "bias_bank results\npbias_diode_fast_ua = 1.0\n"


def test_bias_bank_timing(tmp_path):
    # EN and MODE cross half of 1.8 V at 5.005 us and 20.005 us, MODE rises
    # at 55.005 us; see the breakpoints in the case file
    figures = run_block.figures("bias_bank", BIAS_LOG, copy_case("bias_bank", tmp_path), 1.8)
    assert figures["pbias_diode_fast_ua"] == 1.0
    assert figures["ready_us"] == pytest.approx(5.4 - 5.005, abs=1e-6)
    assert figures["ready_after_ibias_us"] == pytest.approx(7.4 - 7.005, abs=1e-6)
    assert figures["fast_on_before_ready_v"] == pytest.approx(0.02, abs=1e-9)
    assert figures["ret_on_before_ready_v"] == pytest.approx(0.01, abs=1e-9)
    assert figures["fast_on_before_late_ready_v"] == pytest.approx(0.03, abs=1e-9)
    assert figures["fast_off_us"] == pytest.approx(20.64 - 20.005, abs=1e-6)
    assert figures["ret_on_us"] == pytest.approx(20.38 - 20.005, abs=1e-6)

    # the tail falls from 10 uA to 0.15 uA over 21.3 us to 21.5 us
    drop = 21.3 + 0.2 * 5 / 9.85
    assert figures["pbias_drop_us"] == pytest.approx(drop - 20.005, abs=1e-6)
    assert figures["pbias_hold_us"] == pytest.approx(drop - 20.64, abs=1e-6)
    assert figures["pret_boost_held"] == pytest.approx(0.93, abs=1e-6)

    # the follower settles at 55.31 us, after the tail at 55.15 us
    assert figures["fast_on_delay_us"] == pytest.approx(57.6 - 55.005, abs=1e-6)
    assert figures["fast_on_wait_us"] == pytest.approx(57.52 - 55.31, abs=1e-6)


def test_bias_bank_timing_takes_the_later_edge(tmp_path):
    # RET_ON now closes after FAST_ON opens, and the tail settles after the
    # follower (at 55.5 us)
    figures = run_block.figures("bias_bank", BIAS_LOG, copy_case("bias_bank_late_swap", tmp_path), 1.8)
    drop = 21.3 + 0.2 * 5 / 9.85
    assert figures["ret_on_us"] == pytest.approx(20.86 - 20.005, abs=1e-6)
    assert figures["pbias_hold_us"] == pytest.approx(drop - 20.86, abs=1e-6)
    assert figures["fast_on_wait_us"] == pytest.approx(57.52 - 55.5, abs=1e-6)


def test_bias_bank_needs_both_parts(tmp_path):
    copy_case("bias_bank", tmp_path)
    with pytest.raises(run_block.BenchError, match="no 'bias_bank results'"):
        run_block.figures("bias_bank", "pbias_diode_fast_ua = 1.0\n", tmp_path, 1.8)
    (tmp_path / "bias_bank.txt").unlink()
    with pytest.raises(run_block.BenchError, match="bias_bank.txt"):
        run_block.figures("bias_bank", BIAS_LOG, tmp_path, 1.8)


def test_bias_bank_without_mode_rise(tmp_path):
    copy_case("bias_bank", tmp_path)
    lines = (tmp_path / "bias_bank.txt").read_text().splitlines()
    names = lines[0].split()
    mode = names.index("v(mode)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 30e-6:
            row[mode] = "0"
    (tmp_path / "bias_bank.txt").write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")
    with pytest.raises(run_block.BenchError, match="never reaches"):
        run_block.figures("bias_bank", BIAS_LOG, tmp_path, 1.8)


def test_results_come_from_standard_output(tmp_path, monkeypatch):
    # model warnings arrive on standard error after the results
    def fake(command, **options):
        return subprocess.CompletedProcess(command, 0, "divider results\nratio_1khz = 0.5\n",
                                           "Checking parameters for BSIM 4.5 model\nWarning: Eta0 is negative.\n")

    monkeypatch.setattr(run_block.subprocess, "run", fake)
    log = run_block.simulate("title\n.end\n", tmp_path / "run")
    assert run_block.figures("divider", log, tmp_path, 1.8) == {"ratio_1khz": 0.5}
    assert "Eta0" in (tmp_path / "run" / "run.log").read_text()

    def failing(command, **options):
        return subprocess.CompletedProcess(command, 0, "divider results\nratio_1khz = 0.5\n",
                                           "Error: no such vector\n")

    monkeypatch.setattr(run_block.subprocess, "run", failing)
    with pytest.raises(run_block.BenchError, match="no such vector"):
        run_block.simulate("title\n.end\n", tmp_path / "run")


def test_printed_results_and_log_errors(tmp_path):
    log = "noise\ndivider results\nratio_1khz = 0.5\nphase_1mhz_deg = -1.4\n"
    assert run_block.figures("divider", log, tmp_path, 1.8) == {"ratio_1khz": 0.5, "phase_1mhz_deg": -1.4}
    with pytest.raises(run_block.BenchError, match="cannot read"):
        run_block.figures("divider", log + "ratio_5mhz 0.4\n", tmp_path, 1.8)
    with pytest.raises(run_block.BenchError, match="no 'divider results'"):
        run_block.figures("divider", "ratio_1khz = 0.5\n", tmp_path, 1.8)
    with pytest.raises(run_block.BenchError, match="Error"):
        run_block.figures("divider", "Error: no such vector\n" + log, tmp_path, 1.8)


# gate floor's loop in the core testbench

def floor_loop(freq, gain=20.0, corner=0.3e6, first=5e6, second=50e6):
    """A band-pass loop: a zero at DC with a pole at the corner, then two poles."""
    s = 1j * freq
    return gain * (s / corner) / (1 + s / corner) / ((1 + s / first) * (1 + s / second) ** 2)


def write_floor(folder, sign=1, drop=None, shape=floor_loop):
    from pandrop import loop
    rows = {"first": [], "second": []}
    for k in range(6 * 40 + 1):
        f = 1e3 * 10 ** (k / 40)
        y_left, y_right = 30e-6, 2j * math.pi * f * 10e-12
        v_r1, i_1, v_r2, i_2 = loop.two_runs(y_left, y_right, -shape(f) * (y_left + y_right))
        rows["first"].append((f, v_r1.real, v_r1.imag, -sign * i_1.real, -sign * i_1.imag))
        rows["second"].append((f, v_r2.real, v_r2.imag, -sign * i_2.real, -sign * i_2.imag))
    for run, table in rows.items():
        if run == drop:
            continue
        lines = ["frequency v(floor_cap) v(floor_cap) i(Vfloor_probe) i(Vfloor_probe)"]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
        (folder / f"floor_{run}.txt").write_text("\n".join(lines) + "\n")


def test_core_floor_margins(tmp_path):
    write_floor(tmp_path)
    figures = run_block.figures("core", "core results\ntail_fast_ua = 10.0\n", tmp_path, 1.8)
    assert figures["tail_fast_ua"] == 10.0

    # margin and gain margin on a dense grid above the peak of |T|
    dense = np.logspace(5.5, 9, 200001)
    loop = floor_loop(dense)
    upper = dense > 1e6
    unity = np.argmin(np.abs(np.abs(loop[upper]) - 1))
    phase = np.unwrap(np.angle(loop[upper]))
    assert figures["fu_floor_mhz"] == pytest.approx(dense[upper][unity] / 1e6, rel=0.01)
    assert figures["pm_floor_deg"] == pytest.approx(180 + math.degrees(phase[unity]), abs=0.3)
    half_turn = np.argmin(np.abs(phase + math.pi))
    assert figures["gm_floor_db"] == pytest.approx(-20 * math.log10(abs(loop[upper][half_turn])), abs=0.1)


def short_floor_loop(freq):
    """The floor's band-pass loop with one of its 50 MHz poles taken out and a zero at 300 MHz, so its phase turns back short of -180."""
    s = 1j * freq
    return floor_loop(freq) * (1 + s / 50e6) * (1 + s / 300e6)


def test_core_floor_phase_short_of_a_half_turn(tmp_path):
    write_floor(tmp_path, shape=short_floor_loop)
    figures = run_block.figures("core", "core results\ntail_fast_ua = 10.0\n", tmp_path, 1.8)

    dense = np.logspace(6, 9, 300001)
    loop = short_floor_loop(dense)
    closest = np.argmin(180 - np.abs(np.degrees(np.angle(loop))))
    assert 180 - abs(math.degrees(np.angle(loop[closest]))) > 5
    assert figures["gm_floor_db"] == pytest.approx(-20 * math.log10(abs(loop[closest])), abs=0.2)


@pytest.mark.parametrize("drop", ["first", "second"])
def test_core_floor_missing_run(tmp_path, drop):
    write_floor(tmp_path, drop=drop)
    with pytest.raises(run_block.BenchError, match=f"floor_{drop}"):
        run_block.figures("core", "core results\ntail_fast_ua = 10.0\n", tmp_path, 1.8)



def test_core_floor_garbled_run(tmp_path):
    write_floor(tmp_path)
    lines = (tmp_path / "floor_second.txt").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    (tmp_path / "floor_second.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(run_block.BenchError, match="unequal length"):
        run_block.figures("core", "core results\ntail_fast_ua = 10.0\n", tmp_path, 1.8)
