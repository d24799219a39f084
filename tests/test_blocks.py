import math
import pathlib
import shutil
import sys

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
    # 10 mA at gate 0 falling linearly to 1 uA at gate 1.8 V; sink 1 mA/V
    figures = run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path), 1.8)
    assert figures["gate_for_5ma_v"] == pytest.approx(1.8 * (1 - 4.999e-3 / 10e-3), abs=1e-6)
    assert figures["leakage_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["clamp_at_0v7_ua"] == pytest.approx(700.0, rel=1e-6)


def test_pass_stage_sweep_must_end_at_vin(tmp_path):
    with pytest.raises(run_block.BenchError, match="gate sweep"):
        run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path), 1.98)


def test_pass_stage_missing_clamp(tmp_path):
    with pytest.raises(run_block.BenchError, match="clamp.txt"):
        run_block.figures("pass_stage", "", copy_case("pass_stage", tmp_path, ["clamp.txt"]), 1.8)


def test_printed_results_and_log_errors(tmp_path):
    log = "noise\ndivider results\nratio_1khz = 0.5\nphase_1mhz_deg = -1.4\n"
    assert run_block.figures("divider", log, tmp_path, 1.8) == {"ratio_1khz": 0.5, "phase_1mhz_deg": -1.4}
    with pytest.raises(run_block.BenchError, match="cannot read"):
        run_block.figures("divider", log + "ratio_5mhz 0.4\n", tmp_path, 1.8)
    with pytest.raises(run_block.BenchError, match="no 'divider results'"):
        run_block.figures("divider", "ratio_1khz = 0.5\n", tmp_path, 1.8)
    with pytest.raises(run_block.BenchError, match="Error"):
        run_block.figures("divider", "Error: no such vector\n" + log, tmp_path, 1.8)
