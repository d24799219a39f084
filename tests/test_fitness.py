"""Known-answer tests of the sizing fitness."""

import copy
import math

import pytest

from pandrop import fitness

CL = 100e-12


def point(ugb_hz, itotal_a, pm_deg, saturated=True):
    return {"ugb_hz": ugb_hz, "cl_f": CL, "itotal_a": itotal_a, "pm_deg": list(pm_deg), "saturated": saturated}


def design(fast_light, fast_heavy, retention_light, retention_heavy, checks=()):
    return {
        "fast": {"light": fast_light, "heavy": fast_heavy},
        "retention": {"light": retention_light, "heavy": retention_heavy},
        "checks": [{"name": name, "saturated": saturated} for name, saturated in checks],
    }


def uniform(ugb_hz=3e6, itotal_a=60e-6, pm_deg=(60.0,), checks=()):
    """Four points of one merit; retention runs at a fifteenth of the fast bandwidth and current."""
    fast = point(ugb_hz, itotal_a, pm_deg)
    retention = point(ugb_hz / 15, itotal_a / 15, pm_deg)
    return design(fast, copy.deepcopy(fast), retention, copy.deepcopy(retention), checks=checks)


# Compensation capacitor from the loop budget

def loop_ugb(gm, cc, beta=0.5):
    return beta * gm / (2 * math.pi * cc)


def miller_design(cc, pm_deg):
    # The same gm and currents for both capacitors, so only Cc and the margin differ.
    fast = point(loop_ugb(60e-6, cc), 60e-6, [pm_deg])
    retention = point(loop_ugb(4e-6, cc), 4e-6, [pm_deg])
    return design(fast, fast, retention, retention,
                  checks=[("fast_light_ff_hot", True), ("retention_light_ff_hot", True)])


def test_smaller_miller_capacitor_ranks_higher():
    assert loop_ugb(60e-6, 2e-12) == pytest.approx(2.39e6, rel=5e-3)
    assert loop_ugb(60e-6, 4e-12) == pytest.approx(1.19e6, rel=5e-3)

    small = fitness.score(miller_design(2e-12, 60.0))
    large = fitness.score(miller_design(4e-12, 80.0))
    assert small.fitness == pytest.approx(loop_ugb(60e-6, 2e-12) * CL / 60e-6)
    assert large.fitness == 0.0 and large.category == "bandwidth"
    assert small.fitness > large.fitness

    # Plain tan(PM) with no cap and no bandwidth floor would have picked 4 pF.
    def uncapped(cc, pm_deg, gm, current):
        return loop_ugb(gm, cc) * CL / current * math.tan(math.radians(pm_deg)) / math.tan(math.radians(60.0))

    assert min(uncapped(4e-12, 80.0, 60e-6, 60e-6), uncapped(4e-12, 80.0, 4e-6, 4e-6)) > \
        min(uncapped(2e-12, 60.0, 60e-6, 60e-6), uncapped(2e-12, 60.0, 4e-6, 4e-6))


def test_margin_above_seventy_degrees_earns_nothing():
    at_seventy = fitness.score(uniform(pm_deg=[70.0])).fitness
    assert fitness.score(uniform(pm_deg=[85.0])).fitness == pytest.approx(at_seventy)
    assert at_seventy == pytest.approx(3e6 * CL / 60e-6 * math.tan(math.radians(70.0)) / math.sqrt(3.0))


def test_worst_crossing_counts():
    assert fitness.score(uniform(pm_deg=[75.0, 50.0])).fitness == pytest.approx(
        fitness.score(uniform(pm_deg=[50.0])).fitness)


def test_worse_end_and_worse_mode_count():
    good = point(3e6, 60e-6, [60.0])
    retention = point(0.2e6, 4e-6, [60.0])
    result = design(good, good, point(0.2e6, 8e-6, [60.0]), retention)
    score = fitness.score(result)
    assert score.modes["fast"]["merit"] == pytest.approx(5.0)
    assert score.modes["retention"]["merit"] == pytest.approx(2.5)
    assert score.fitness == pytest.approx(2.5)


# Hard limits

def test_lost_saturation_at_a_check_scores_zero():
    score = fitness.score(uniform(checks=[("fast_light_ff_hot", False)]))
    assert score.fitness == 0.0 and score.category == "saturation"
    assert "fast_light_ff_hot" in score.reason


def test_lost_saturation_at_a_load_end_scores_zero():
    result = uniform()
    result["retention"]["heavy"]["saturated"] = False
    score = fitness.score(result)
    assert score.fitness == 0.0 and "retention.heavy" in score.reason


def test_any_crossing_below_45_degrees_scores_zero():
    result = uniform()
    result["retention"]["light"]["pm_deg"] = [70.0, 44.9]
    score = fitness.score(result)
    assert score.fitness == 0.0 and score.category == "phase_margin"
    assert fitness.score(uniform(pm_deg=[45.0])).fitness > 0.0


def test_bandwidth_floor_holds_at_the_heavy_fast_end_only():
    result = uniform()
    result["fast"]["heavy"]["ugb_hz"] = 2.29e6
    assert fitness.score(result).category == "bandwidth"

    result = uniform()
    result["fast"]["light"]["ugb_hz"] = 0.5e6
    result["retention"]["heavy"]["ugb_hz"] = 0.2e6
    assert fitness.score(result).fitness > 0.0


def test_saturation_is_reported_before_margin():
    result = uniform(pm_deg=[30.0], checks=[("fast_light_ff_hot", False)])
    assert fitness.score(result).category == "saturation"


# Garbled input

def garble(edit):
    result = copy.deepcopy(uniform())
    edit(result)
    return result


@pytest.mark.parametrize("edit", [
    lambda r: r["fast"]["heavy"].pop("ugb_hz"),
    lambda r: r["retention"]["light"].pop("saturated"),
    lambda r: r.pop("checks"),
    lambda r: r.pop("retention"),
    lambda r: r["fast"].pop("light"),
    lambda r: r["fast"]["heavy"].update(ugb_hz=float("nan")),
    lambda r: r["fast"]["heavy"].update(pm_deg=[60.0, float("nan")]),
    lambda r: r["fast"]["heavy"].update(itotal_a=-1e-6),
    lambda r: r["fast"]["heavy"].update(itotal_a=0.0),
    lambda r: r["fast"]["heavy"].update(cl_f=float("inf")),
    lambda r: r["fast"]["heavy"].update(pm_deg=[]),
    lambda r: r["fast"]["heavy"].update(pm_deg=60.0),
    lambda r: r["fast"]["heavy"].update(saturated="yes"),
    lambda r: r["checks"].append({"name": "ff_hot"}),
])
def test_garbled_input_raises(edit):
    with pytest.raises(ValueError):
        fitness.score(garble(edit))


def test_not_a_dict_raises():
    with pytest.raises(ValueError):
        fitness.score(None)


@pytest.mark.parametrize("mode, end, current, limit", [
    ("fast", "heavy", 121e-6, 120e-6),
    ("fast", "light", 121e-6, 120e-6),
    ("retention", "light", 8.1e-6, 8e-6),
    ("retention", "heavy", 8.1e-6, 8e-6),
])
def test_current_over_the_quiescent_limit_scores_zero(mode, end, current, limit):
    result = uniform()
    result[mode][end]["itotal_a"] = current
    score = fitness.score(result)
    assert score.fitness == 0.0 and score.category == "current"
    assert f"{mode}.{end}" in score.reason

    # at the limit itself the design still scores
    result[mode][end]["itotal_a"] = limit
    assert fitness.score(result).fitness > 0


def test_current_is_judged_per_mode():
    # 100 uA is within the fast limit but twelve times the retention one
    result = uniform()
    result["retention"]["heavy"]["itotal_a"] = 100e-6
    assert fitness.score(result).category == "current"
    result = uniform()
    result["fast"]["light"]["itotal_a"] = 100e-6
    assert fitness.score(result).fitness > 0
