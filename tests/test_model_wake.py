import pytest

from pandrop import model


def parameters(drop=()):
    values = {
        "powerdown_leakage": {"value": 10e-9, "unit": "A"},
        "output_capacitance": {"value": 100e-12, "unit": "F"},
    }
    for name in drop:
        values.pop(name)
    curves = {
        "quiescent_fast": {"load_a": [100e-6, 5e-3], "core_a": [100e-6, 100e-6], "pass_stage_a": [0.0, 10e-6],
                           "divider_a": [2e-6, 2e-6], "soft_start_a": [0.0, 0.0]},
        "quiescent_retention": {"load_a": [1e-6, 200e-6], "core_a": [5e-6, 5e-6], "pass_stage_a": [0.0, 0.0],
                                "divider_a": [2e-6, 2e-6], "soft_start_a": [0.0, 0.0]},
    }
    return model.Parameters({"corner": "tt", "values": values, "curves": curves})


def profile(**changes):
    fields = {"period_s": 1e-3, "awake_s": 10e-6, "rx_s": 5e-6, "rx_load_a": 5e-3, "retention_load_a": 1e-6}
    fields.update(changes)
    return model.WakeProfile(**fields)


def test_two_level_duty_cycle():
    # 1 mA for 10 us and 1 uA for 990 us: (10 nC + 0.99 nC) / 1 ms
    average = model.average_current([(1e-3, 10e-6), (1e-6, 990e-6)], 1e-3)
    assert average == pytest.approx(10.99e-6, rel=1e-12)


def test_charge_adds_once_a_period():
    assert model.average_current([], 1e-3, 120e-12) == pytest.approx(120e-9, rel=1e-12)


def test_segments_longer_than_the_period_fail():
    with pytest.raises(model.ModelError):
        model.average_current([(1e-3, 0.6e-3), (1e-6, 0.6e-3)], 1e-3)


def test_quiescent_follows_the_load():
    found = parameters()
    assert model.quiescent_current(found, "fast", 100e-6) == pytest.approx(102e-6, rel=1e-12)
    assert model.quiescent_current(found, "fast", 5e-3) == pytest.approx(112e-6, rel=1e-12)
    assert model.quiescent_current(found, "retention", 1e-6) == pytest.approx(7e-6, rel=1e-12)


def test_wake_average_by_hand():
    # fast: 112 uA + 5 mA for 2 us start and 5 us RX; retention: 7 uA + 1 uA for 3 us;
    # power-down: 10 nA for 990 us; 100 pF charged to 1.2 V once
    charge = 5.112e-3 * 7e-6 + 8e-6 * 3e-6 + 10e-9 * 990e-6 + 120e-12
    found = model.wake_average_current(parameters(), profile(), 2e-6)
    assert found == pytest.approx(charge / 1e-3, rel=1e-9)


def test_wake_from_rate():
    found = model.WakeProfile.from_rate(1000, 0.01, 5e-6, 5e-3, 1e-6)
    assert found.period_s == pytest.approx(1e-3)
    assert found.awake_s == pytest.approx(10e-6)


@pytest.mark.parametrize("changes, startup_s", [
    ({"rx_s": 9e-6}, 2e-6),
    ({"awake_s": 2e-3}, 2e-6),
    ({"rx_s": -1e-6}, 2e-6),
    ({}, 0.0),
    ({}, float("nan")),
])
def test_profile_that_does_not_fit_fails(changes, startup_s):
    with pytest.raises(model.ModelError):
        model.wake_average_current(parameters(), profile(**changes), startup_s)


@pytest.mark.parametrize("name", ["powerdown_leakage", "output_capacitance"])
def test_missing_value_fails(name):
    with pytest.raises(model.ModelError):
        model.wake_average_current(parameters(drop=[name]), profile(), 2e-6)


def test_garbled_curve_fails():
    table = parameters().to_json()
    table["curves"]["quiescent_fast"]["core_a"] = [100e-6]
    with pytest.raises(model.ModelError):
        model.Parameters(table)


def test_missing_column_fails():
    found = parameters()
    del found.curves["quiescent_retention"]["divider_a"]
    with pytest.raises(model.ModelError):
        model.quiescent_current(found, "retention", 1e-6)
