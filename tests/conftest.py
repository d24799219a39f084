import pytest

PROCESSES = ("tt", "ss", "ff")
RESCAP = ("typical__cap_typical", "high__cap_high", "low__cap_low", "high__cap_low", "low__cap_high")
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """An empty copy of the combined model tree, with sf and fs and the mixed typical pairs left out."""
    base = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = [f"continuous/{name}.spice" for name in MODELS]
    names += [f"continuous/parameters_fet_{process}.spice" for process in PROCESSES]
    names += [f"continuous/parameters_{kind}_{level}.spice" for kind in ("res", "cap") for level in ("nom", "low", "high")]
    names += [f"corners/{process}.spice" for process in PROCESSES]
    names += [f"corners/{process}/specialized_cells.spice" for process in PROCESSES]
    names += [f"rescap/res_{pair}{tail}.spice" for pair in RESCAP for tail in ("", "__lin")]
    for name in names:
        (base / name).parent.mkdir(parents=True, exist_ok=True)
        (base / name).write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return base
