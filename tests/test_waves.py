import math
import pathlib

import pytest

from pandrop import loop, waves

CASES = pathlib.Path(__file__).parent / "cases" / "waves"


def test_complex_pairs_and_real_columns():
    table = waves.read(CASES / "complex.txt")
    assert table["frequency"] == [100.0, 200.0]
    assert table["v(a)"] == [complex(1, -2), complex(0.5, 0.25)]
    assert table["i(V1)"] == [3e-3, 4e-3]


@pytest.mark.parametrize("name", ["garbled.txt", "nan.txt", "missing.txt"])
def test_bad_files_raise(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_interpolation_and_window():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 10.0, 30.0]
    assert waves.at(time, values, 2.0) == pytest.approx(20.0, abs=0)
    assert waves.window(time, values, 0.5, 2.0) == [5.0, 10.0, 20.0]
    with pytest.raises(waves.WaveError):
        waves.at(time, values, 3.5)


def test_mean_over_a_window():
    time = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 10.0, 30.0, 30.0]
    # ramp from 5 to 30 over 0.5..3, then flat 30 over 3..4: (43.75 + 30) / 3.5
    assert waves.mean(time, values, 0.5, 4.0) == pytest.approx((2.5 * 17.5 + 30.0) / 3.5, rel=1e-12)
    # a current alternating between +3 and -1 every step averages to 1
    steps = [k * 1e-9 for k in range(101)]
    ringing = [3.0 if k % 2 else -1.0 for k in range(101)]
    assert waves.mean(steps, ringing, 10e-9, 90e-9) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(waves.WaveError):
        waves.mean(time, values, 2.0, 2.0)
    with pytest.raises(waves.WaveError):
        waves.mean(time, values, 3.0, 5.0)


def test_emit_refuses_nan(capsys):
    waves.emit("x_mv", 0.012, 1e3)
    assert capsys.readouterr().out.strip() == "x_mv = 12"
    with pytest.raises(waves.WaveError):
        waves.emit("y", math.nan)


@pytest.mark.parametrize("y_left, y_right, gain", [
    (1e-3, 2e-3j, -0.5),
    (2e-4 + 1e-5j, 1e-6 + 3e-4j, -40e-3 + 5e-3j),
    (5e-3, 1e-4, 2e-3),
])
def test_return_ratio_recovers_the_norton_model(y_left, y_right, gain):
    readings = loop.two_runs(y_left, y_right, gain)
    ratio, left, right = loop.return_ratio(*readings)
    assert ratio == pytest.approx(-gain / (y_left + y_right), rel=1e-12)
    assert left == pytest.approx(y_left, rel=1e-12)
    assert right == pytest.approx(y_right, rel=1e-12)


def test_return_ratio_sign_follows_negative_feedback():
    # a transconductance that pulls the node down as it rises is negative feedback
    ratio, _, _ = loop.return_ratio(*loop.two_runs(1e-4, 1e-4, -2e-2))
    assert ratio.real == pytest.approx(100.0)


def test_return_ratio_rejects_bad_readings():
    with pytest.raises(ValueError):
        loop.return_ratio(0, 1, 1, 1)
    with pytest.raises(ValueError):
        loop.return_ratio(math.nan, 1, 1, 1)
