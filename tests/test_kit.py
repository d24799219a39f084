import pytest

from pandrop import kit


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


def test_locked_corners(fake_kit):
    text = kit.header("ss_cold")
    assert text.startswith("* ss_cold\n")
    assert f"{fake_kit}/continuous/parameters_fet_ss.spice" in includes(text)
    assert f"{fake_kit}/rescap/res_high__cap_high.spice" in includes(text)
    assert ".temp 0\n" in text and ".param vdd=1.62\n" in text

    text = kit.header("ff_hot", vdd=1.62)
    assert f"{fake_kit}/rescap/res_low__cap_low__lin.spice" in includes(text)
    assert ".temp 85\n" in text and ".param vdd=1.62\n" in text

    text = kit.header("tt")
    assert f"{fake_kit}/continuous/parameters_res_nom.spice" in includes(text)
    assert f"{fake_kit}/rescap/res_typical__cap_typical.spice" in includes(text)


def test_unknown_corner(fake_kit):
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.header("nokit")


def test_crossing_matches_its_locked_corner(fake_kit):
    assert kit.build("ss", 1.62, 0, "high", "high", label="ss_cold") == kit.header("ss_cold")


def test_crossing_changes_only_what_it_names(fake_kit):
    text = kit.build("ff", 1.98, 85, "high", "high")
    assert f"{fake_kit}/continuous/parameters_fet_ff.spice" in includes(text)
    assert f"{fake_kit}/continuous/parameters_res_high.spice" in includes(text)
    assert f"{fake_kit}/rescap/res_high__cap_high.spice" in includes(text)
    assert f"{fake_kit}/corners/ff/specialized_cells.spice" in includes(text)
    assert ".temp 85\n" in text and ".param vdd=1.98\n" in text
    assert "res_low" not in text


def test_unknown_process(fake_kit):
    with pytest.raises(kit.KitError, match="unknown process 'nokit'"):
        kit.build("nokit", 1.8, 27)


def test_process_missing_from_kit(fake_kit):
    with pytest.raises(kit.KitError, match="parameters_fet_sf"):
        kit.build("sf", 1.8, 27)


def test_passives_the_kit_lacks(fake_kit):
    with pytest.raises(kit.KitError, match="res_typical__cap_high"):
        kit.build("tt", 1.8, 27, None, "high")
    with pytest.raises(kit.KitError, match="res='medium'"):
        kit.build("tt", 1.8, 27, "medium", "high")


@pytest.mark.parametrize("vdd, temp", [(float("nan"), 27), ("1.8", 27), (1.8, None), (-1.8, 27), (1.8, True)])
def test_bad_supply_or_temperature(fake_kit, vdd, temp):
    with pytest.raises(kit.KitError):
        kit.build("tt", vdd, temp)


def test_no_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A"):
        kit.build("tt", 1.8, 27)
