"""Output noise: band integration, contributor ranking and the noise block runs' checks, on known answers."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pandrop import model, spice  # noqa: E402

import model_noise  # noqa: E402


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def noise_parameters(frequency, density, devices):
    curves = {"noise_fast": {"frequency_hz": frequency, "density_v_rthz": density},
              "noise_fast_devices": {"frequency_hz": frequency, **devices}}
    return model.Parameters({"corner": "tt", "values": {}, "curves": curves})


# Band integration

def test_flat_density_gives_density_times_root_bandwidth():
    frequency = log_grid(10, 100e6, 20)
    density = [20e-9] * len(frequency)
    power = model.noise_power(frequency, density, 100, 10e6)
    assert math.sqrt(power) == pytest.approx(20e-9 * math.sqrt(10e6 - 100), rel=1e-9)


def test_flicker_density_gives_log_of_band_ratio():
    constant = 1e-12
    frequency = log_grid(10, 100e6, 200)
    density = [math.sqrt(constant / f) for f in frequency]
    power = model.noise_power(frequency, density, 100, 10e6)
    assert power == pytest.approx(constant * math.log(1e5), rel=1e-4)


def test_power_density_linear_in_frequency_between_uneven_samples():
    # S^2 = a + b f is exact under the trapezoid rule, also at band edges between samples
    a, b = 4e-16, 3e-22
    frequency = [10, 70, 400, 3e3, 5e4, 2e5, 7e6, 2e7]
    density = [math.sqrt(a + b * f) for f in frequency]
    low, high = 100, 10e6
    exact = a * (high - low) + b * (high ** 2 - low ** 2) / 2
    assert model.noise_power(frequency, density, low, high) == pytest.approx(exact, rel=1e-9)


def test_band_outside_the_samples_raises():
    frequency = log_grid(200, 100e6, 20)
    with pytest.raises(model.ModelError):
        model.noise_power(frequency, [1e-8] * len(frequency), 100, 10e6)


@pytest.mark.parametrize("frequency, density", [
    ([10, 1e3, 1e8], [1e-8, 1e-8]),
    ([10, 1e8, 1e3], [1e-8, 1e-8, 1e-8]),
    ([10, 1e3, 1e8], [1e-8, -1e-8, 1e-8]),
    ([10, 1e3, 1e8], [1e-8, float("nan"), 1e-8]),
    ([10, 1e3, 1e8], [1e-8, "1e-8", 1e-8]),
])
def test_garbled_density_raises(frequency, density):
    with pytest.raises(model.ModelError):
        model.noise_power(frequency, density, 100, 10e6)


def test_output_noise_of_a_mode_from_the_parameters():
    frequency = log_grid(10, 100e6, 20)
    parameters = noise_parameters(frequency, [50e-9] * len(frequency), {})
    assert model.output_noise_rms(parameters, "fast") == pytest.approx(50e-9 * math.sqrt(10e6 - 100), rel=1e-9)


def test_missing_noise_curve_raises():
    parameters = model.Parameters({"corner": "tt", "values": {}, "curves": {}})
    with pytest.raises(model.ModelError):
        model.output_noise_rms(parameters, "retention")


def test_noise_curve_without_density_column_raises():
    frequency = log_grid(10, 100e6, 20)
    parameters = model.Parameters({"corner": "tt", "values": {},
                                   "curves": {"noise_fast": {"frequency_hz": frequency, "density": frequency}}})
    with pytest.raises(model.ModelError):
        model.output_noise_rms(parameters, "fast")


def test_garbled_parameter_file_raises(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "values": {}, "curves": {"noise_fast": {"frequency_hz": [1, 2], ')
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "missing.json")


# Contributors

@pytest.mark.parametrize("order", [("core/x1", "divider/xru1"), ("divider/xru1", "core/x1")])
@pytest.mark.parametrize("larger", ["core/x1", "divider/xru1"])
def test_contributors_largest_first_in_either_order(order, larger):
    frequency = log_grid(10, 100e6, 20)
    level = {name: (30e-9 if name == larger else 10e-9) for name in order}
    devices = {name: [level[name]] * len(frequency) for name in order}
    parameters = noise_parameters(frequency, [math.sqrt(10) * 10e-9] * len(frequency), devices)
    ranking = model.noise_contributors(parameters, "fast")
    smaller = next(name for name in order if name != larger)
    assert [name for name, _ in ranking] == [larger, smaller]
    assert ranking[0][1] == pytest.approx(0.9, rel=1e-9)
    assert ranking[1][1] == pytest.approx(0.1, rel=1e-9)


def test_contributors_that_do_not_add_up_raise():
    frequency = log_grid(10, 100e6, 20)
    devices = {"core/x1": [10e-9] * len(frequency)}
    parameters = noise_parameters(frequency, [20e-9] * len(frequency), devices)
    with pytest.raises(model.ModelError):
        model.noise_contributors(parameters, "fast")


def test_missing_contributor_curve_raises():
    frequency = log_grid(10, 100e6, 20)
    parameters = model.Parameters({"corner": "tt", "values": {}, "curves": {
        "noise_fast": {"frequency_hz": frequency, "density_v_rthz": [1e-8] * len(frequency)}}})
    with pytest.raises(model.ModelError):
        model.noise_contributors(parameters, "fast")


@pytest.mark.parametrize("contributors", [
    [("core/x1", 0.5), ("divider/xru1", 0.2), ("divider/xrl1", 0.2), ("other", 0.1)],
    [("other", 0.1), ("divider/xrl1", 0.2), ("core/x1", 0.5), ("divider/xru1", 0.2)],
])
def test_block_shares_sum_each_block(contributors):
    shares = model.noise_block_shares(contributors)
    assert [name for name, _ in shares] == ["core", "divider", "other"]
    assert [share for _, share in shares] == pytest.approx([0.5, 0.4, 0.1])


def test_block_share_of_a_name_without_block_raises():
    with pytest.raises(model.ModelError):
        model.noise_block_shares([("x1", 1.0)])


# Block runs' checks

def test_device_names_map_to_block_and_instance():
    assert model_noise.device_key("onoise.m.xdut.xloop.xcore.x64.msky130_fd_pr__nfet_01v8") == "core/x64"
    assert model_noise.device_key("onoise_r.xdut.xloop.xdiv.xru1.rbody") == "divider/xru1"
    assert model_noise.device_key("onoise_r.xdut.xloop.xcore.x10.x0.rhead") == "core/x10"
    assert model_noise.device_key("onoise.m.xdut.xloop.xpass.xmp.msky130_fd_pr__pfet_01v8") == "pass_stage/xmp"
    assert model_noise.device_key("onoise_rref") == "bench/rref"


def test_device_totals_leave_out_generators():
    table = {name: [1.0] for name in (
        "onoise_spectrum", "onoise_rref", "onoise_rref_thermal", "onoise_rref_1overf",
        "onoise.m.xdut.x1.mn", "onoise.m.xdut.x1.mn.id", "onoise.m.xdut.x1.mn.1overf")}
    assert sorted(model_noise.device_totals(table)) == ["onoise.m.xdut.x1.mn", "onoise_rref"]


NETLIST = """* two fingers with drain and source swapped, one on another gate
.subckt core VIN VSS A B
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 as=0.4 w=1 l=0.5
X2 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.4 as=0.2 w=1 l=0.5
X3 A VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 A VSS VSS sky130_fd_pr__res_high_po_0p69 l=28
X5 VSS A VSS sky130_fd_pr__res_high_po_0p69 l=28
.ends core
"""


def test_parallel_fingers_form_one_device():
    group, described = model_noise.parallel_groups(NETLIST)
    assert group["core/x1"] == group["core/x2"] == "core/x1"
    assert group["core/x3"] == "core/x3"
    assert group["core/x4"] == group["core/x5"] == "core/x4"
    assert described["core/x1"] == "2 x nfet_01v8, gate b"


@pytest.mark.parametrize("value", [-1e-9, float("nan")])
def test_negative_or_nan_density_fails(value):
    with pytest.raises(spice.SimulationError):
        model_noise.check_density("noise_fast", [1e-8, value, 1e-8])


def test_device_powers_that_miss_the_output_fail():
    table = {"onoise_spectrum": [2e-8, 2e-8], "onoise_rref": [1e-8, 1e-8], "onoise_rref_thermal": [1e-8, 1e-8]}
    with pytest.raises(spice.SimulationError):
        model_noise.contributions("noise_fast", table, {})


class FakeSession:
    """Answers the resistor check's run with a given unit resistance and density."""

    def __init__(self, folder, temp, resistance, density, log="Using SPARSE 1.3 as Direct Linear Solver\n"):
        self.folder = folder
        self.temp = temp
        self.resistance = resistance
        self.density = density
        self.log = log

    def run(self, name, body, outputs):
        (self.folder / f"{name}.log").write_text(self.log)
        return {
            f"{name}_dc.txt": {"i-sweep": [0.5e-6, 1e-6], "v(n)": [0.5e-6 * self.resistance, 1e-6 * self.resistance]},
            f"{name}.txt": {"frequency": [1e3, 1e4, 1e5], "onoise_spectrum": [self.density] * 3},
        }


def johnson(temp, resistance):
    return math.sqrt(4 * 1.380649e-23 * (temp + 273.15) * resistance)


def test_resistor_check_passes_on_johnson_noise(tmp_path):
    session = FakeSession(tmp_path, 85, 30e3, johnson(85, 30e3))
    resistance, expected = model_noise.check_resistor(session)
    assert resistance == pytest.approx(30e3)
    assert expected == pytest.approx(2.436e-8, rel=1e-3)


@pytest.mark.parametrize("share", [0.0, 0.5, math.sqrt(2), 0.9])
def test_resistor_check_fails_on_missing_or_wrong_noise(tmp_path, share):
    session = FakeSession(tmp_path, 27, 30e3, share * johnson(27, 30e3))
    with pytest.raises(spice.SimulationError):
        model_noise.check_resistor(session)


def test_resistor_check_fails_at_the_wrong_temperature(tmp_path):
    session = FakeSession(tmp_path, 85, 30e3, johnson(0, 30e3))
    with pytest.raises(spice.SimulationError):
        model_noise.check_resistor(session)


@pytest.mark.parametrize("log", ["Using KLU as Direct Linear Solver\n", "no solver line\n",
                                 "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"])
def test_run_without_sparse_fails(tmp_path, log):
    session = FakeSession(tmp_path, 27, 30e3, johnson(27, 30e3), log=log)
    with pytest.raises(spice.SimulationError):
        model_noise.check_resistor(session)
