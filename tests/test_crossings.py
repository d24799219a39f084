import csv
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import crossings  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "crossings"


def by_figure(rows):
    return {row["figure"]: row for row in rows}


def test_four_crossings_each_break_one_pairing(fake_kit):
    assert [c[0] for c in crossings.CROSSINGS] == ["ss_cold_1v98", "ff_hot_1v62", "ss_cold_low_rc", "ff_hot_high_rc"]
    text = crossings.header(crossings.CROSSINGS[3])
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp 85\n" in text and ".param vdd=1.98\n" in text
    text = crossings.header(crossings.CROSSINGS[0])
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp 0\n" in text and ".param vdd=1.98\n" in text


def test_only_limits_of_every_corner_apply():
    limits = crossings.block_limits("bias_bank")
    assert limits["pbias_fast_margin_mv"] == (0.0, None)
    assert "pbias_diode_fast_ua" not in limits
    assert crossings.block_limits("divider")["ratio_1khz"] == (0.49, 0.51)
    assert crossings.block_limits("pass_stage") == {"leakage_ua": (None, 3.0)}
    limits = crossings.block_limits("core")
    assert limits["gain_fast_1khz_db"] == (40.0, None) and "tail_fast_ua" not in limits
    assert "core" in crossings.BLOCKS


def test_regulation_limits_from_the_specification():
    assert crossings.regulation_limits() == {"fast_error_pct": (None, 4), "retention_error_pct": (None, 4)}
    with pytest.raises(crossings.BenchError, match="no row"):
        crossings.regulation_limits(CASES / "no_regulation.limits.toml")


def test_judge_both_sides():
    limits = {"ratio_1khz": (0.49, 0.51)}
    low = by_figure(crossings.judge("divider", "x", {"ratio_1khz": 0.48, "gain_1mhz": 0.9}, limits))
    high = by_figure(crossings.judge("divider", "x", {"ratio_1khz": 0.52}, limits))
    inside = by_figure(crossings.judge("divider", "x", {"ratio_1khz": 0.5}, limits))
    assert low["ratio_1khz"]["verdict"] == "missed" and high["ratio_1khz"]["verdict"] == "missed"
    assert inside["ratio_1khz"]["verdict"] == "met" and inside["ratio_1khz"]["limit"] == "0.49 to 0.51"
    assert low["gain_1mhz"]["verdict"] == "" and low["gain_1mhz"]["limit"] == ""


def test_judge_limited_figure_not_printed():
    rows = by_figure(crossings.judge("soft_start", "x", {"ramp_63_us": 0.4}, {"ramp_99_us": (None, 3.0)}))
    assert rows["ramp_99_us"]["verdict"] == "failed" and rows["ramp_99_us"]["reason"] == "not printed"


def test_judge_leakage_against_a_tenth_of_the_diode():
    figures = {"pbias_leak_na": 2.0, "pbias_diode_retention_na": 15.0,
               "pret_leak_na": 1.0, "pret_diode_retention_na": 50.0}
    rows = by_figure(crossings.judge("bias_bank", "x", figures, {}))
    assert rows["pbias_leak_na"]["verdict"] == "missed" and rows["pbias_leak_na"]["limit"] == "at most 1.5 (a tenth of pbias_diode_retention_na)"
    assert rows["pret_leak_na"]["verdict"] == "met"
    del figures["pret_diode_retention_na"]
    rows = by_figure(crossings.judge("bias_bank", "x", figures, {}))
    assert rows["pret_leak_na"]["verdict"] == "failed"


def test_post_output():
    assert crossings.parse_post("fast_error_pct = 1.6\n\nretention_error_pct = 0.46\n", "post") == {
        "fast_error_pct": 1.6, "retention_error_pct": 0.46}
    with pytest.raises(crossings.BenchError, match="cannot read"):
        crossings.parse_post("fast_error_pct = 1.6\nregulation tt: done\n", "post")
    with pytest.raises(crossings.BenchError, match="not a number"):
        crossings.parse_post("fast_error_pct = 1.6x\n", "post")
    with pytest.raises(crossings.BenchError, match="no figures"):
        crossings.parse_post("\n", "post")


def test_failed_runs_are_recorded(monkeypatch, tmp_path):
    def fake(block, crossing, out):
        if block == "soft_start" and crossing[0] == "ff_hot_1v62":
            raise crossings.BenchError("ngspice exit 1")
        if block == "regulation":
            return {"fast_error_pct": 5.0 if crossing[0] == "ss_cold_low_rc" else 1.0, "retention_error_pct": 1.0}
        return {"ramp_99_us": 1.5}

    monkeypatch.setattr(crossings, "run_one", fake)
    rows = crossings.run_all(tmp_path, ["soft_start"])
    assert len(rows) == 4 + 4 * 2 - 1 + 1
    failed = [row for row in rows if row["verdict"] == "failed"]
    assert [(row["block"], row["crossing"], row["reason"]) for row in failed] == [
        ("soft_start", "ff_hot_1v62", "ngspice exit 1")]
    missed = [row for row in rows if row["verdict"] == "missed"]
    assert [(row["block"], row["crossing"], row["figure"]) for row in missed] == [
        ("regulation", "ss_cold_low_rc", "fast_error_pct")]

    crossings.write_csv(rows, tmp_path / "results.csv")
    with open(tmp_path / "results.csv") as handle:
        read = list(csv.DictReader(handle))
    assert list(read[0]) == crossings.COLUMNS and len(read) == len(rows)

    text = crossings.readme(rows, ["soft_start"])
    assert "not edited by hand" in text and crossings.COMMAND in text
    assert "regulation fast_error_pct at ss_cold_low_rc is 5, against at most 4." in text
    assert "soft_start run at ff_hot_1v62 failed: ngspice exit 1." in text
    assert "| ramp_99_us | at most 3 | 1.5 | failed | 1.5 | 1.5 |" in text
