import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model_accuracy  # noqa: E402
from pandrop import model, spice  # noqa: E402


def first_stage_curve(x, a1):
    """Rows at 1.62 V and 1.98 V, light then heavy load, from {(supply, end): value} tables."""
    rows = [(1.62, "light"), (1.62, "heavy"), (1.98, "light"), (1.98, "heavy")]
    return {
        "vin_v": [supply for supply, _ in rows],
        "load_a": [100e-6 if end == "light" else 5e-3 for _, end in rows],
        "x_v": [x[row] for row in rows],
        "a1": [a1[row] for row in rows],
    }


def linear_transfer(gain=100.0, centre=0.7):
    """X = centre - gain V_d from 0.1 V to 1.3 V, sampled every 1 mV of V_d."""
    differences = [k * 1e-3 for k in range(-6, 7)]
    return {"vd_v": differences, "x_v": [centre - gain * value for value in differences]}


def parameters(x=None, a1=None, drop=(), beta=0.5, transfer=None):
    x = x or {(1.62, "light"): 0.40, (1.62, "heavy"): 0.20, (1.98, "light"): 0.70, (1.98, "heavy"): 0.50}
    a1 = a1 or {row: 100.0 for row in x}
    transfer = transfer or {"light": linear_transfer(), "heavy": linear_transfer()}
    values = {
        "beta": {"value": beta, "unit": "1"},
        "offset_pair_sigma_fast": {"value": 0.6e-3, "unit": "V"},
        "offset_mirror_sigma_fast": {"value": 0.8e-3, "unit": "V"},
    }
    for name in drop:
        values.pop(name)
    curves = {"first_stage_fast": first_stage_curve(x, a1)}
    curves.update({f"transfer_fast_{end}": curve for end, curve in transfer.items()})
    return model.Parameters({"corner": "tt", "values": values, "curves": curves})


# offset

def test_offset_scales_with_beta():
    assert model.offset_3sigma_pct(1e-3, 0.5) == pytest.approx(0.5, rel=1e-9)
    assert model.offset_3sigma_pct(1e-3, 0.25) == pytest.approx(1.0, rel=1e-9)


def test_offset_sigma_adds_in_quadrature():
    assert model.offset_sigma(3e-3, 4e-3) == pytest.approx(5e-3, rel=1e-12)


def test_offset_rejects_zero_beta():
    with pytest.raises(model.ModelError):
        model.offset_3sigma_pct(1e-3, 0.0)


# line and load through the first stage

def test_transfer_error_of_a_linear_stage():
    # 0.12 V at X with a gain of 100 is 1.2 mV at the input, 2.4 mV at the
    # output through beta = 0.5, so 0.2 %; the sign follows X
    found = parameters()
    assert model.transfer_error_pct(found, "fast", "light", 0.40, 0.52) == pytest.approx(0.2, rel=1e-6)
    assert model.transfer_error_pct(found, "fast", "light", 0.52, 0.40) == pytest.approx(-0.2, rel=1e-6)
    assert model.transfer_error_pct(parameters(beta=0.25), "fast", "light", 0.40, 0.52) == pytest.approx(0.4, rel=1e-6)


def test_transfer_error_follows_a_falling_gain():
    # X = 0.7 + 0.6 tanh(-V_d / 6 mV): the input that holds X is
    # -6 mV atanh((X - 0.7) / 0.6), and the gain near the top is far below 100
    differences = [k * 0.1e-3 for k in range(-150, 151)]
    curve = {"vd_v": differences, "x_v": [0.7 + 0.6 * math.tanh(-value / 6e-3) for value in differences]}
    found = parameters(transfer={"light": curve, "heavy": curve})
    exact = 6e-3 * (math.atanh(0.55 / 0.6) - math.atanh(-0.3 / 0.6)) / 0.5 / 1.2 * 100
    assert model.transfer_error_pct(found, "fast", "light", 0.4, 1.25) == pytest.approx(exact, rel=0.01)
    # 0.85 V over the peak gain alone would read a third less
    assert exact > 1.4 * 0.85 / (0.5 * 100) / 1.2 * 100


def test_x_outside_the_transfer_curve_fails():
    with pytest.raises(model.ModelError, match="outside"):
        model.transfer_error_pct(parameters(), "fast", "light", 0.4, 1.4)


def test_load_error_averages_the_two_tails():
    # the heavy tail doubles the gain, so the same move reads half as much there
    found = parameters(transfer={"light": linear_transfer(100.0), "heavy": linear_transfer(200.0)})
    # -0.2 V: -1/3 % on the light curve, -1/6 % on the heavy one
    assert model.load_error_pct(found, "fast") == pytest.approx(-0.25, rel=1e-6)


def test_line_and_load_errors_from_curve():
    found = parameters()
    # line: 0.30 V at either load, 0.3 / (0.5 x 100) = 6 mV, 0.5 %
    assert model.line_error_pct(found, "fast") == pytest.approx(0.5, rel=1e-6)
    # load: -0.20 V at either supply, -4 mV, -1/3 %
    assert model.load_error_pct(found, "fast") == pytest.approx(-0.4 / 1.2, rel=1e-6)


@pytest.mark.parametrize("heavy_first", [False, True])
def test_line_error_takes_the_worse_load_end(heavy_first):
    x = {(1.62, "light"): 0.40, (1.98, "light"): 0.70, (1.62, "heavy"): 0.20, (1.98, "heavy"): 0.80}
    if heavy_first:
        x = {(supply, {"light": "heavy", "heavy": "light"}[end]): value for (supply, end), value in x.items()}
    # 0.6 V at one end, 0.3 V at the other
    assert model.line_error_pct(parameters(x=x), "fast") == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("order", [(0.1, -0.5), (-0.5, 0.1)])
def test_worst_keeps_sign_in_both_orders(order):
    assert model.worst(order) == -0.5


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])


def test_divider_error():
    assert model.divider_error_pct(0.5) == pytest.approx(0.0, abs=1e-12)
    assert model.divider_error_pct(0.48) == pytest.approx((0.6 / 0.48 / 1.2 - 1) * 100, rel=1e-12)


def test_combined_error_adds_systematic_terms():
    assert model.combined_error_pct(0.2, -0.3, 0.1, 0.5) == pytest.approx(1.1, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.combined_error_pct(0.2, 0.3, 0.0, -0.5)


def test_static_error_adds_up():
    error = model.static_error(parameters(), "fast")
    # sigma_in 1 mV, so 3 sigma is 6 mV at the output, 0.5 %
    assert error.offset_3sigma_pct == pytest.approx(0.5, rel=1e-9)
    assert error.total_pct == pytest.approx(0.5 + 0.5 + 0.4 / 1.2, rel=1e-6)


@pytest.mark.parametrize("name", ["beta", "offset_pair_sigma_fast", "offset_mirror_sigma_fast"])
def test_missing_value_fails(name):
    with pytest.raises(model.ModelError):
        model.static_error(parameters(drop=[name]), "fast")


def test_missing_mode_fails():
    with pytest.raises(model.ModelError):
        model.static_error(parameters(), "retention")


def test_curve_without_a_line_end_fails():
    found = parameters()
    found.curves["first_stage_fast"]["vin_v"] = [1.62, 1.62, 1.8, 1.8]
    with pytest.raises(model.ModelError):
        model.line_error_pct(found, "fast")


def test_garbled_value_fails():
    table = parameters().to_json()
    table["values"]["beta"] = {"value": "half", "unit": "1"}
    with pytest.raises(model.ModelError):
        model.Parameters(table)


def test_wrong_unit_fails():
    table = parameters().to_json()
    table["values"]["offset_pair_sigma_fast"]["unit"] = "mV"
    with pytest.raises(model.ModelError):
        model.static_error(model.Parameters(table), "fast")


# block-run helpers

def test_usable_range_of_a_tanh():
    inputs = [k * 1e-3 for k in range(-100, 101)]
    outputs = [0.7 + 0.6 * math.tanh(value / 0.02) for value in inputs]
    low, high = model_accuracy.usable_range(inputs, outputs)
    # gain falls to 5 % of its peak where cosh^2 = 20, tanh = sqrt(0.95)
    edge = 0.6 * math.sqrt(0.95)
    assert low == pytest.approx(0.7 - edge, abs=0.01)
    assert high == pytest.approx(0.7 + edge, abs=0.01)


def test_usable_range_needs_both_ends():
    inputs = [k * 1e-3 for k in range(0, 20)]
    with pytest.raises(spice.SimulationError):
        model_accuracy.usable_range(inputs, [10 * value for value in inputs])


def test_finger_geometry():
    text = "\n".join([
        "X1 X INP SENSE VIN sky130_fd_pr__pfet_01v8 w=5.87 l=0.48",
        "X2 SENSE INP X VIN sky130_fd_pr__pfet_01v8 w=5.87 l=0.48",
        "X3 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5",
        "X4 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=6.92 l=4.65 m=2",
    ])
    assert model_accuracy.finger_geometry(text, "pfet", "INP", "pair") == (2, 5.87, 0.48)
    assert model_accuracy.finger_geometry(text, "nfet", None, "mirror") == (2, 6.92, 4.65)
    with pytest.raises(spice.SimulationError):
        model_accuracy.finger_geometry(text, "pfet", "INN", "pair")

    # a sink from X straight to VSS is not the mirror, whichever way it is written
    for sink in ("X5 X BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10",
                 "X5 VSS BN X VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10"):
        assisted = text + "\n" + sink
        assert model_accuracy.finger_geometry(assisted, "nfet", None, "mirror", away="VSS") == (2, 6.92, 4.65)
        with pytest.raises(spice.SimulationError):
            model_accuracy.finger_geometry(assisted, "nfet", None, "mirror")
