import pathlib

import numpy as np
import pytest

from pandrop import gmid

CASES = pathlib.Path(__file__).parent / "cases" / "gmid"


def test_read_table():
    table = gmid.read_table(CASES / "nfet_01v8_l0.5_tt.csv")
    assert list(table) == list(gmid.COLUMNS)
    assert len(table["vgs"]) == 5
    assert table["gm_id"][2] == 20.0
    assert table["id_w"][4] == pytest.approx(1e-5, rel=1e-9, abs=0)


def test_lookup_at_gm_id():
    assert gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", gm_id=17.5, directory=CASES) == pytest.approx(0.55)
    assert gmid.lookup("nfet_01v8", "tt", 0.5, "gm_gds", gm_id=17.5, directory=CASES) == pytest.approx(75.0)

    # current density is interpolated on a log scale
    id_w = gmid.lookup("nfet_01v8", "tt", 0.5, "id_w", gm_id=17.5, directory=CASES)
    assert id_w == pytest.approx(np.sqrt(1e-7 * 1e-6), rel=1e-9, abs=0)


def test_lookup_at_current_density():
    gm_id = gmid.lookup("nfet_01v8", "tt", 0.5, "gm_id", id_w=np.sqrt(1e-6 * 1e-5), directory=CASES)
    assert gm_id == pytest.approx(12.5)


def test_lookup_takes_highest_vgs_on_a_non_monotonic_curve():
    # gm/ID 14.5 is met three times: 0.6 to 0.7 V, 0.7 to 0.8 V and 0.8 to 0.9 V
    vgs = gmid.lookup("pfet_01v8", "tt", 0.18, "vgs", gm_id=14.5, directory=CASES)
    assert vgs == pytest.approx(0.825)


def test_lookup_rejects_out_of_range():
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", gm_id=30.0, directory=CASES)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", id_w=1e-3, directory=CASES)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", gm_id=float("nan"), directory=CASES)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 0.5, "nonsense", gm_id=17.5, directory=CASES)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", directory=CASES)


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.lookup("nfet_01v8", "tt", 0.5, "vgs", gm_id=17.5, directory=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "pfet_01v8_l1_tt.csv")


def test_garbled_table_raises(tmp_path):
    text = (CASES / "nfet_01v8_l0.5_tt.csv").read_text()
    bad = tmp_path / "nan.csv"
    bad.write_text(text.replace("2.000000e+01", "nan"))
    with pytest.raises(gmid.TableError, match="NaN"):
        gmid.read_table(bad)
    bad.write_text(text.replace("gm_gds", "gds"))
    with pytest.raises(gmid.TableError, match="header"):
        gmid.read_table(bad)
    bad.write_text(text + "0.8,1e-4,5\n")
    with pytest.raises(gmid.TableError, match="fields"):
        gmid.read_table(bad)


def test_parse_sweep_pfet():
    text = (CASES / "pfet_sweep.dat").read_text()
    tables = gmid.parse_sweep(text, "pfet_01v8", 0.04, lengths=(0.5,), width=5.0)
    table = tables[0.5]
    assert np.allclose(table["vgs"], [0.0, 0.01, 0.02, 0.03, 0.04])
    assert table["id_w"][0] == pytest.approx(2e-13, rel=1e-9, abs=0)
    assert table["gm_id"][0] == pytest.approx(30.0)
    assert table["gm_id"][4] == pytest.approx(20.0)
    assert table["gm_gds"][4] == pytest.approx(400.0)

    # overlap capacitance is part of cgg_w, and pytest's default abs tolerance would hide femtofarads
    assert table["cgg_w"][0] == pytest.approx(1.0e-15, rel=1e-9, abs=0)
    assert table["cgg_w"][4] == pytest.approx(1.22e-15, rel=1e-9, abs=0)


def test_parse_sweep_rejects_short_or_broken_output():
    text = (CASES / "pfet_sweep.dat").read_text()
    with pytest.raises(gmid.TableError, match="points"):
        gmid.parse_sweep(text, "pfet_01v8", 0.05, lengths=(0.5,))
    with pytest.raises(gmid.TableError, match="NaN"):
        gmid.parse_sweep(text.replace("3.20000000e-10", "nan"), "pfet_01v8", 0.04, lengths=(0.5,))
    with pytest.raises(gmid.TableError, match="header"):
        gmid.parse_sweep(text, "nfet_01v8", 0.04, lengths=(0.5,))
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.parse_sweep("", "pfet_01v8", 0.04, lengths=(0.5,))


def test_deck():
    text = gmid.deck("* models\n", "pfet_01v8", 1.62, "sweep.dat", vds=0.6, width=5.0)
    assert "set num_threads=1" in text
    assert "dc Vg 0 -1.62 -0.01" in text
    assert "Vd d 0 -0.6" in text
    assert "XM6 d g 0 0 sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58" in text
    assert "@m.xm6.msky130_fd_pr__pfet_01v8[cgdo]" in text
