import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402


def test_reuse_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    with pytest.raises(SystemExit, match="no run at tt"):
        plots.simulate("model", ["tt"], reuse=True)


def test_startup_plot_refuses_a_garbled_parameter_file(tmp_path, monkeypatch):
    for corner in plots.CORNERS:
        folder = tmp_path / "pandrop.sim.model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "parameters.json").write_text(json.dumps({"corner": corner, "values": {}}))
    monkeypatch.setattr(plots, "SIM", tmp_path)
    with pytest.raises(plots.model.ModelError, match="no 'curves'"):
        plots.startup_plot(reuse=True)
