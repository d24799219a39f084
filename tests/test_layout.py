"""Core layout script: device helpers, the built cell, its labels and the plot."""

import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load("core")
plot = load("plot")


def test_pairs_share_drains_in_pattern_order():
    strips, gates = core.pairs("AB", "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"})
    assert strips == ["S", "S", "DA", "S", "DB", "S", "S"]
    assert gates == ["S", "GA", "GA", "GB", "GB", "S"]


def test_fingers_and_stack():
    assert core.fingers(3, "S", "D", "G") == (["S", "D", "S", "D"], ["G"] * 3)
    assert core.fingers(2, "S", "D", "G", start="d") == (["D", "S", "D"], ["G"] * 2)
    assert core.stack(3, "T", "B", "G") == (["T", None, None, "B"], ["G"] * 3)


def test_island_width_from_strips_and_gates():
    # two end strips of 0.29, one shared contacted strip of 0.28, two gates of 0.5
    island = core.Island("n", 1, 0.5, ["A", "B", "C"], ["G", "H"])
    assert island.width == pytest.approx(0.29 * 2 + 0.28 + 2 * 0.5)
    # a bare node between the gates of a stack is narrower
    stack = core.Island("n", 1, 0.5, ["A", None, "C"], ["G", "G"])
    assert stack.width == pytest.approx(0.29 * 2 + 0.25 + 2 * 0.5)


@pytest.mark.parametrize("strips, gates", [
    (["A", "B"], ["G", "H"]),          # one strip short
    ([None, "B"], ["G"]),              # outer strip with no net
    (["A", "B", None], ["G", "H"]),
])
def test_island_refuses_bad_strips(strips, gates):
    with pytest.raises(ValueError):
        core.Island("n", 1, 0.5, strips, gates)


def test_lone_short_gate_has_no_room_for_a_contact():
    island = core.Island("n", 1, 0.15, ["A", "B", "C"], ["G", "H"], name="short")
    drawing = core.Drawing("probe")
    with pytest.raises(ValueError, match="no room for a contact"):
        island.draw(drawing, 0.0, 1.0, [])


def test_contact_column_keeps_its_enclosure():
    for height in (0.42, 1.0, 2.0, 5.87, 16.0):
        centres = core.contact_column(0.0, height)
        assert centres[0] - core.LICON / 2 >= 0.06 - 1e-9
        assert centres[-1] + core.LICON / 2 <= height - 0.06 + 1e-9
        assert all(b - a == pytest.approx(core.LICON_PITCH) for a, b in zip(centres, centres[1:]))


@pytest.fixture(scope="module")
def built():
    return core.build()


def test_every_port_is_labelled_on_metal(built):
    labels = {(label.text, label.layer, label.texttype) for label in built.labels}
    texts = {text for text, _, _ in labels}
    assert texts == set(core.PORTS)
    assert {(layer, kind) for _, layer, kind in labels} <= {core.LAYER["met1_label"], core.LAYER["met2_label"]}


def test_every_vertex_is_on_the_grid(built):
    for polygon in built.polygons:
        for x, y in polygon.points:
            assert round(x / core.GRID) * core.GRID == pytest.approx(x, abs=1e-6)
            assert round(y / core.GRID) * core.GRID == pytest.approx(y, abs=1e-6)


def test_six_capacitors_and_the_resistor_are_drawn(built):
    capm = [p for p in built.polygons if (p.layer, p.datatype) == core.LAYER["capm"]]
    sides = sorted(round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3) for p in capm)
    assert sides == [15.0, 22.0, 24.0, 24.0, 32.0, 50.0]
    bodies = [p for p in built.polygons if (p.layer, p.datatype) == core.LAYER["polyres"]]
    assert len(bodies) == 24
    length = sum(p.bounding_box()[1][1] - p.bounding_box()[0][1] for p in bodies)
    assert length == pytest.approx(24 * 28.115)


def test_plot_writes_a_png(tmp_path, built):
    library = gdstk.Library()
    library.add(built.copy("core"))
    gds = tmp_path / "core.gds"
    library.write_gds(gds)
    png = tmp_path / "core.png"
    assert plot.main([str(gds), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_refuses_a_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a gds file")
    with pytest.raises(Exception):
        plot.main([str(gds), str(tmp_path / "out.png")])
