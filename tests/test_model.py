import json
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from pandrop import model  # noqa: E402

import model_startup  # noqa: E402


def table(held_x=0.7, **changes):
    """A start-up parameter set with a known answer: ample pass current, 10 ns loop lag.

    The first stage's transfer is X = 0.7 V - 100 V_d, so X at held_x holds
    V_d = (0.7 - held_x) / 100 at the input, and the gate follows X one to one.
    """
    values = {
        "ready_delay": (0.4e-6, "s"),
        "ramp_start": (0.5e-6, "s"),
        "ramp_tau": (0.5e-6, "s"),
        "ramp_final": (0.6, "V"),
        "beta": (0.5, "1"),
        "divider_resistance": (600e3, "Ohm"),
        "miller_capacitance": (1e-12, "F"),
        "output_capacitance": (100e-12, "F"),
        "gm1_fast_heavy": (200e-6, "S"),
        "startup_load": (5e-3, "A"),
        "supply": (1.8, "V"),
        "x_low_fast": (0.1, "V"),
        "x_high_fast": (1.3, "V"),
    }
    differences = [k * 1e-3 for k in range(-6, 7)]
    curves = {
        "gate_release": {"time_s": [0.0, 1e-9, 1e-3], "gate_V": [1.8, 0.0, 0.0]},
        "pass_fast": {"vsg_V": [0.0, 0.5, 1.8], "current_A": [0.0, 0.0, 0.13]},
        "first_stage_fast": {"vin_v": [1.62, 1.62, 1.8, 1.8, 1.98, 1.98],
                             "load_a": [100e-6, 5e-3] * 3,
                             "x_v": [0.5, 0.3, 0.7, held_x, 0.9, 0.7], "a1": [100.0] * 6},
        "transfer_fast_heavy": {"vd_v": differences, "x_v": [0.7 - 100 * value for value in differences],
                                "gate_v": [0.7 - 100 * value for value in differences]},
    }
    for name, change in changes.items():
        if name in curves:
            curves[name] = change
        elif change is None:
            del values[name]
        else:
            values[name] = change
    return model.Parameters({
        "corner": "tt",
        "values": {name: {"value": value, "unit": unit} for name, (value, unit) in values.items()},
        "curves": curves,
    })


# parameter file

def test_load_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(table(), path)
    loaded = model.load(path)
    assert loaded.value("ramp_tau", "s") == 0.5e-6
    assert loaded.curve("pass_fast", "current_A") == ([0.0, 0.0, 0.13],)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "values": {')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("entry", [{"value": "0.5", "unit": "s"}, {"value": float("nan"), "unit": "s"},
                                   {"value": True, "unit": "s"}, {"value": 1.0}])
def test_bad_value_fails(entry):
    with pytest.raises(model.ModelError):
        model.Parameters({"corner": "tt", "values": {"ramp_tau": entry}, "curves": {}})


def test_unequal_curve_fails():
    with pytest.raises(model.ModelError, match="unequal"):
        model.Parameters({"corner": "tt", "values": {}, "curves": {"pass_fast": {"vsg_V": [0, 1, 2], "current_A": [0, 1]}}})


def test_wrong_unit_and_missing_name_fail():
    parameters = table()
    with pytest.raises(model.ModelError, match="not us"):
        parameters.value("ramp_tau", "us")
    with pytest.raises(model.ModelError, match="no value"):
        parameters.value("ramp_length", "s")
    with pytest.raises(model.ModelError, match="no curve"):
        parameters.curve("pass_retention", "vsg_V")


def test_interpolate_either_direction_and_ends():
    assert model.interpolate([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    assert model.interpolate([2, 1, 0], [30, 10, 0], 0.5) == pytest.approx(5)
    assert model.interpolate([0, 1], [3, 4], 7) == 4
    with pytest.raises(model.ModelError):
        model.interpolate([0, 1, 1], [0, 1, 2], 0.5)


# start-up

def test_ramp_is_first_order():
    parameters = table()
    assert model.soft_start_ramp(parameters, 0.4e-6) == 0
    assert model.soft_start_ramp(parameters, 1.0e-6) == pytest.approx(0.6 * (1 - math.exp(-1)))


def test_settling_of_a_tracked_ramp():
    # With the pass device far faster than the loop, VOUT lags the target by
    # first order with tau_l = Cc / (beta gm1) = 10 ns, and behind
    # 1 - exp(-t / tau) the 1 % point is near t0 + tau ln(100 tau / (tau - tau_l)).
    result = model.startup_trajectory(table())
    expected = 0.5e-6 + 0.5e-6 * math.log(100 * 0.5 / 0.49)
    assert result.settle_s == pytest.approx(expected, rel=0.01)
    assert result.peak_v == pytest.approx(1.2, rel=1e-3)


def test_held_input_lowers_the_final_output():
    # X at 0.1 V holds V_d = 6 mV, so the output settles 12 mV (1 %) low, and
    # its 1 % band is reached once the ramp is above 0.99 x 1.188 x 0.5 + 6 mV
    result = model.startup_trajectory(table(held_x=0.1))
    assert result.vout_v[-1] == pytest.approx(1.188, abs=1e-3)
    expected = 0.5e-6 + 0.5e-6 * math.log(0.6 / (0.6 - 0.99 * 1.188 * 0.5 - 0.006) * 0.5 / 0.49)
    assert result.settle_s == pytest.approx(expected, rel=0.01)


def test_pass_current_limits_the_rise():
    # 10 uA of headroom above the load into 100 pF: VOUT climbs at 0.1 V/us
    # and, with X wound down to its floor, overshoots a little before it settles
    limited = {"vsg_V": [0.0, 0.5, 0.6, 1.8], "current_A": [0.0, 0.0, 5e-3 + 1e-5, 5e-3 + 1e-5]}
    result = model.startup_trajectory(table(pass_fast=limited, divider_resistance=(1e12, "Ohm")), stop_s=20e-6)
    climb = numpy.interp(8e-6, result.time_s, result.vout_v) - numpy.interp(4e-6, result.time_s, result.vout_v)
    assert climb == pytest.approx(0.4, rel=1e-3)
    assert result.vout_v[-1] == pytest.approx(1.2, rel=1e-4)
    assert 0.5e-6 + 1.188 / 0.1e6 <= result.settle_s < 13.5e-6


def test_late_gate_delays_the_start():
    early = model.startup_trajectory(table())
    late_gate = {"time_s": [0.0, 3e-6, 3.001e-6, 1e-3], "gate_V": [1.8, 1.8, 0.0, 0.0]}
    late = model.startup_trajectory(table(gate_release=late_gate))
    # the gate falls 0.4 + 3 us after EN, once the ramp is nearly done
    assert late.settle_s > 3.4e-6 > early.settle_s


def test_model_that_never_rises_fails():
    with pytest.raises(model.ModelError):
        model.startup_trajectory(table(pass_fast={"vsg_V": [0.0, 1.8], "current_A": [0.0, 1e-3]}))


def test_missing_start_up_parameter_fails():
    with pytest.raises(model.ModelError, match="ramp_tau"):
        model.startup_trajectory(table(ramp_tau=None))


# block-run measurements

def test_fit_ramp_recovers_start_and_tau():
    time = [index * 1e-9 for index in range(5000)]
    ramp = [0.6 * (1 - math.exp(-(t - 0.7e-6) / 0.45e-6)) if t > 0.7e-6 else 0.0 for t in time]
    start, tau = model_startup.fit_ramp(time, ramp, 0.5e-6, 0.6)
    assert start == pytest.approx(0.7e-6, rel=1e-3)
    assert tau == pytest.approx(0.45e-6, rel=1e-3)


def test_fit_ramp_refuses_a_flat_record():
    time = [index * 1e-9 for index in range(100)]
    with pytest.raises(model_startup.waves.WaveError):
        model_startup.fit_ramp(time, [0.0] * 100, 0.0, 0.6)


def test_crossing_picks_the_edge_asked_for():
    time = [0, 1, 2, 3, 4]
    wave = [0, 1, 0, 1, 0]
    assert model_startup.crossing(time, wave, 0.5, True) == pytest.approx(0.5)
    assert model_startup.crossing(time, wave, 0.5, False) == pytest.approx(1.5)
    assert model_startup.crossing(time, wave, 0.5, True, after=1) == pytest.approx(2.5)
    with pytest.raises(model_startup.waves.WaveError):
        model_startup.crossing(time, wave, 2.0, True)


def test_parameter_file_is_plain_json(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(table(), path)
    assert json.loads(path.read_text())["corner"] == "tt"


# the testbench command

def test_command_outside_signoff_exits_non_zero(tmp_path):
    import subprocess

    root = pathlib.Path(__file__).resolve().parent.parent
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(root / "benches" / "model.py")], cwd=root, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_failed_simulation_stops_the_command(tmp_path, monkeypatch):
    import model as command
    from pandrop import spice

    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    session = spice.Session(header, netlist, tmp_path / "run", 1.8, 27)
    # no subcircuits at all: the first block run must fail, not print figures
    with pytest.raises(spice.SimulationError):
        command.collect(session)


def test_parameter_from_two_runs_is_refused(monkeypatch):
    import model as command

    class Part:
        @staticmethod
        def run(session):
            return {"values": {"supply": (1.8, "V")}, "curves": {}}

    monkeypatch.setattr(command, "PARTS", [Part, Part])
    with pytest.raises(model.ModelError, match="two block runs"):
        command.collect(None)


def test_startup_conditions_come_from_the_testbench(tmp_path, monkeypatch):
    elements = model_startup.startup_elements()
    assert "XDUT vin 0 vref ibias en mode vout pandrop" in elements
    assert "ILREF vbs lref 5m" in elements
    assert ".include" not in elements and "tran" not in elements

    deck = tmp_path / "startup.sp"
    deck.write_text("title\n.include ../cells/pandrop.spice\nXDUT a b pandrop\n")
    monkeypatch.setattr(model_startup, "STARTUP_DECK", deck)
    with pytest.raises(model_startup.spice.SimulationError, match="no control block"):
        model_startup.startup_elements()


def test_gate_slew_of_a_straight_fall():
    time = [k * 1e-9 for k in range(1000)]
    gate = [max(1.8 - 2e6 * t, 0.3) for t in time]
    assert model_startup.gate_slew(time, gate, 1.8) == pytest.approx(2e6, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_pass_gm_of_a_square_law(reverse):
    # I = 10 mA/V^2 (V_SG - 0.5)^2: gm = 2 sqrt(10 mA/V^2 x 5 mA) = 14.1 mS at 5 mA
    vsg = [0.5 + k * 1e-3 for k in range(2000)]
    current = [10e-3 * (v - 0.5) ** 2 for v in vsg]
    if reverse:
        vsg, current = vsg[::-1], current[::-1]
    assert model_startup.pass_gm(vsg, current, 5e-3) == pytest.approx(2 * (10e-3 * 5e-3) ** 0.5, rel=1e-3)


def test_gate_map_keeps_the_rising_part():
    parameters = table()
    # the gate floor holds 0.5 V below X = 0.5 V
    xs = parameters.curves["transfer_fast_heavy"]["x_v"]
    parameters.curves["transfer_fast_heavy"]["gate_v"] = [max(x, 0.5) for x in xs]
    xs, gates = model.gate_map(parameters)
    assert list(gates) == sorted(gates) and len(set(gates)) == len(gates)
    assert (xs[0], gates[0]) == pytest.approx((0.1, 0.5))
    assert (xs[1], gates[1]) == pytest.approx((0.6, 0.6))

    parameters.curves["transfer_fast_heavy"]["gate_v"] = [1.8] * 13
    with pytest.raises(model.ModelError, match="does not follow X"):
        model.gate_map(parameters)


def test_gate_is_parked_until_ready():
    limits = model.gate_floor_limit(table(), [0.0, 0.3e-6, 0.5e-6])
    assert list(limits) == [1.8, 1.8, 0.0]


# shared block-run helpers

def test_instance_line_wants_exactly_one():
    text = "XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=42.7 l=42.7\nXCM VOUT G sky130_fd_pr__cap_mim_m3_1 w=24 l=24\n"
    assert model_startup.spice.instance_line(text, "XCM").endswith("w=24 l=24")
    with pytest.raises(model_startup.spice.SimulationError):
        model_startup.spice.instance_line(text, "XCOUT")
    with pytest.raises(model_startup.spice.SimulationError):
        model_startup.spice.instance_line(text + text, "XCC")


def test_mim_capacitance_of_a_square(tmp_path):
    # 25 um x 25 um of cap_mim_m3_1 at about 2 fF/um2 is 1.25 pF plus its edges
    from pandrop import spice

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    session = spice.Session.at_corner("tt", netlist, tmp_path / "run")
    farad = session.capacitance("square", "XC a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25")
    assert 1.2e-12 < farad < 1.45e-12
    with pytest.raises(spice.SimulationError, match="not a MIM"):
        session.capacitance("resistor", "XR a b sky130_fd_pr__res_high_po w=0.69 l=10")
