"""Known-answer tests of the AHQGA operators, the search and its runner."""

import csv
import json
import math

import numpy as np
import pytest

from pandrop import ahqga, size
from pandrop.ahqga import AHQGA, Settings, Variable

ROOT_HALF = 1.0 / math.sqrt(2.0)


# Decoding

def test_decode_all_zeros_is_lower_bound():
    variable = Variable("w", 1.0, 3.0, 8)
    assert ahqga.decode_value([0] * 8, variable) == 1.0


def test_decode_all_ones_stops_one_step_short_of_upper_bound():
    variable = Variable("w", 1.0, 3.0, 8)
    assert ahqga.decode_value([1] * 8, variable) == pytest.approx(1.0 + 255 / 256 * 2.0, abs=1e-15)


def test_decode_first_bit_is_most_significant():
    variable = Variable("w", 1.0, 3.0, 4)
    assert ahqga.decode_value([1, 0, 1, 0], variable) == 2.25  # 10/16 of the span
    assert ahqga.decode_value([1, 0, 0, 0], variable) == 2.0
    assert ahqga.decode_value([0, 0, 0, 1], variable) == 1.125


def test_decode_log_scale_interpolates_the_exponent():
    variable = Variable("cc", 1e-12, 1e-9, 3, "log")
    assert ahqga.decode_value([0, 0, 0], variable) == pytest.approx(1e-12, rel=1e-12)
    assert ahqga.decode_value([1, 0, 0], variable) == pytest.approx(10 ** -10.5, rel=1e-12)


def test_decode_splits_the_chromosome_in_variable_order():
    variables = [Variable("a", 0.0, 8.0, 3), Variable("b", -1.0, 1.0, 2)]
    assert ahqga.decode(np.array([0, 1, 1, 1, 0]), variables) == {"a": 3.0, "b": 0.0}
    with pytest.raises(ValueError):
        ahqga.decode(np.array([0, 1, 1, 1]), variables)


def test_variable_rejects_bad_bounds_and_scale():
    with pytest.raises(ValueError):
        Variable("w", 2.0, 1.0, 8)
    with pytest.raises(ValueError):
        Variable("w", 0.0, 1.0, 8, "log")
    with pytest.raises(ValueError):
        Variable("w", 1.0, 2.0, 8, "decade")


# Set-up and measurement

def test_hadamard_start_is_normalised_and_leans_towards_one():
    alpha, beta = ahqga.hadamard_start(np.random.default_rng(3), 50, 40)
    assert alpha.shape == (50, 40)
    assert np.allclose(alpha ** 2 + beta ** 2, 1.0)

    # |alpha|^2 = (1 - sin 2 theta) / 2 with theta in (0, pi/2]
    assert np.all(alpha ** 2 <= 0.5 + 1e-12)
    assert np.all(alpha ** 2 >= 0.0)
    assert np.all(beta > 0.0)


def test_hadamard_then_quarter_turn_is_certain_one():
    alpha, beta = ahqga.rotate(ROOT_HALF, ROOT_HALF, math.pi / 4)
    assert alpha == pytest.approx(0.0, abs=1e-15)
    assert beta == pytest.approx(1.0)


def test_measurement_follows_alpha_squared():
    rng = np.random.default_rng(7)
    alpha = np.full((200, 500), math.sqrt(0.8))
    zeros = 1.0 - ahqga.measure(rng, alpha).mean()
    assert zeros == pytest.approx(0.8, abs=0.005)


def test_measurement_draws_a_fresh_threshold_every_time():
    rng = np.random.default_rng(7)
    alpha = np.full((4, 64), ROOT_HALF)
    assert not np.array_equal(ahqga.measure(rng, alpha), ahqga.measure(rng, alpha))


def test_measurement_of_basis_states_is_certain():
    rng = np.random.default_rng(7)
    assert not ahqga.measure(rng, np.ones((10, 10))).any()
    assert ahqga.measure(rng, np.zeros((10, 10))).all()


# Rotation

TABLE = [
    # current, best, f(current) >= f(best), sign
    (0, 0, False, 0),
    (0, 0, True, 0),
    (0, 1, False, 1),
    (0, 1, True, 0),
    (1, 0, False, -1),
    (1, 0, True, 0),
    (1, 1, False, 0),
    (1, 1, True, 0),
]


@pytest.mark.parametrize("current, best, at_least_best, sign", TABLE)
def test_rotation_table_row(current, best, at_least_best, sign):
    assert ahqga.rotation_sign(current, best, at_least_best) == sign


@pytest.mark.parametrize("current, best, at_least_best, sign", TABLE)
@pytest.mark.parametrize("phase", [0.6, math.pi - 0.6])
def test_rotation_moves_the_gene_the_way_the_table_says(current, best, at_least_best, sign, phase):
    alpha, beta = np.array([math.cos(phase)]), np.array([math.sin(phase)])
    fitness, best_fitness = (2.0, 1.0) if at_least_best else (0.5, 1.0)
    new_alpha, new_beta = ahqga.rotate_towards(alpha, beta, [current], fitness, [best], best_fitness, 0.1)

    assert new_alpha ** 2 + new_beta ** 2 == pytest.approx(1.0)
    change = abs(new_beta[0]) - abs(beta[0])
    if sign > 0:
        assert change > 0.0
    elif sign < 0:
        assert change < 0.0
    else:
        assert (new_alpha[0], new_beta[0]) == (alpha[0], beta[0])


def test_rotation_matrix_turns_zero_towards_one():
    alpha, beta = ahqga.rotate(1.0, 0.0, 0.1)
    assert (alpha, beta) == pytest.approx((math.cos(0.1), math.sin(0.1)))


def test_rotation_angle_is_the_adaptive_angle():
    alpha, beta = np.array([math.cos(0.6)]), np.array([math.sin(0.6)])
    new_alpha, new_beta = ahqga.rotate_towards(alpha, beta, [0], 0.25, [1], 1.0, 0.08)
    assert math.atan2(new_beta[0], new_alpha[0]) == pytest.approx(0.6 + 0.75 * 0.08)


def test_rotation_stops_at_certainty():
    alpha, beta = np.array([math.cos(1.55)]), np.array([math.sin(1.55)])
    new_alpha, new_beta = ahqga.rotate_towards(alpha, beta, [0], 0.0, [1], 1.0, 0.5)
    assert new_alpha[0] == pytest.approx(0.0, abs=1e-12)
    assert new_beta[0] == pytest.approx(1.0)


def test_adaptive_angle():
    assert ahqga.adaptive_angle(3.0, 3.0, 0.02) == 0.0
    assert ahqga.adaptive_angle(1.5, 3.0, 0.02) == pytest.approx(0.01)
    assert ahqga.adaptive_angle(0.0, 3.0, 0.02) == pytest.approx(0.02)


def test_no_rotation_while_best_fitness_is_zero():
    assert ahqga.adaptive_angle(0.0, 0.0, 0.02) == 0.0
    alpha, beta = np.array([0.6, 0.8]), np.array([0.8, 0.6])
    new_alpha, new_beta = ahqga.rotate_towards(alpha, beta, [0, 1], 0.0, [1, 0], 0.0, 0.02)
    assert np.array_equal(new_alpha, alpha) and np.array_equal(new_beta, beta)


# Selection, crossover, mutation

def test_tournament_of_everyone_picks_the_best():
    winners = ahqga.tournament(np.random.default_rng(1), [0.1, 0.7, 0.3, 0.2], 4)
    assert list(winners) == [1, 1, 1, 1]


def test_tournament_of_two_never_picks_the_worst():
    winners = ahqga.tournament(np.random.default_rng(1), [0.1, 0.7, 0.3, 0.0], 2)
    assert 3 not in winners


def test_swap_tails():
    alpha = np.array([[1.0, 2.0, 3.0, 4.0], [5.0, 6.0, 7.0, 8.0]])
    beta = -alpha
    ahqga.swap_tails(alpha, beta, 0, 1, 2)
    assert alpha.tolist() == [[1.0, 2.0, 7.0, 8.0], [5.0, 6.0, 3.0, 4.0]]
    assert beta.tolist() == [[-1.0, -2.0, -7.0, -8.0], [-5.0, -6.0, -3.0, -4.0]]


def test_crossover_swaps_tails_after_one_cut():
    alpha = np.array([np.zeros(10), np.ones(10)])
    beta = alpha + 10.0
    new_alpha, new_beta = ahqga.crossover(np.random.default_rng(5), alpha, beta, 1.0)

    cut = int(np.argmax(new_alpha[0] != alpha[0]))
    assert 1 <= cut <= 9
    assert np.array_equal(new_alpha[0], np.r_[np.zeros(cut), np.ones(10 - cut)])
    assert np.array_equal(new_alpha[1], np.r_[np.ones(cut), np.zeros(10 - cut)])
    assert np.array_equal(new_beta, new_alpha + 10.0)


def test_crossover_at_rate_zero_changes_nothing():
    alpha = np.random.default_rng(1).random((6, 8))
    new_alpha, _ = ahqga.crossover(np.random.default_rng(5), alpha, alpha, 0.0)
    assert np.array_equal(new_alpha, alpha)


def test_mutation_swaps_the_amplitudes_of_one_gene():
    alpha = np.full((3, 8), 0.6)
    beta = np.full((3, 8), 0.8)
    new_alpha, new_beta = ahqga.mutate(np.random.default_rng(2), alpha, beta, 1.0)
    for row in range(3):
        flipped = np.flatnonzero(new_alpha[row] != 0.6)
        assert len(flipped) == 1
        assert new_alpha[row, flipped[0]] == 0.8 and new_beta[row, flipped[0]] == 0.6

    new_alpha, _ = ahqga.mutate(np.random.default_rng(2), alpha, beta, 0.0)
    assert np.array_equal(new_alpha, alpha)


# Search on an analytic stand-in

PROBLEM = [Variable("x", 0.0, 10.0, 10), Variable("y", 1e-12, 1e-10, 10, "log")]
OPTIMUM = {"x": 6.2, "y": 8e-12}


def bump(values):
    distance = ((values["x"] - OPTIMUM["x"]) / 10.0) ** 2 + (math.log10(values["y"] / OPTIMUM["y"]) / 2.0) ** 2
    return math.exp(-20.0 * distance)


def short_run(seed, generations=40):
    engine = AHQGA(PROBLEM, Settings(population=16, generations=generations, seed=seed, dtheta0=0.02 * math.pi))
    history = []
    while engine.generation < generations:
        population = engine.ask()
        history.append(population)
        engine.tell([bump(values) for values in population])
    return engine.best, history


def test_search_finds_the_optimum():
    best, _ = short_run(seed=1)
    assert best.values["x"] == pytest.approx(OPTIMUM["x"], abs=0.2)
    assert math.log10(best.values["y"] / OPTIMUM["y"]) == pytest.approx(0.0, abs=0.04)


def test_same_seed_same_run():
    first, first_history = short_run(seed=4, generations=10)
    second, second_history = short_run(seed=4, generations=10)
    other, other_history = short_run(seed=5, generations=10)
    assert first_history == second_history
    assert first.values == second.values and first.fitness == second.fitness
    assert other_history != first_history


def test_best_never_drops():
    engine = AHQGA(PROBLEM, Settings(population=8, generations=15, seed=2))
    trail = []
    while engine.generation < 15:
        trail.append(engine.tell([bump(values) for values in engine.ask()]).fitness)
    assert trail == sorted(trail)


def test_tell_rejects_a_wrong_population():
    engine = AHQGA(PROBLEM, Settings(population=8, generations=2, seed=2))
    engine.ask()
    with pytest.raises(ValueError):
        engine.tell([1.0] * 7)


# Runner with a stand-in amplifier

STAND_IN = [("gm", 10e-6, 100e-6, 8, "linear"), ("cc", 0.5e-12, 8e-12, 8, "log")]


def stand_in_amplifier(values, workdir):
    (workdir / "deck.sp").write_text("* stand-in\n")
    gm, cc = values["gm"], values["cc"]
    if gm > 95e-6:
        raise RuntimeError("ngspice exited with status 1")
    ugb = 0.5 * gm / (2 * math.pi * cc)
    point = {"ugb_hz": ugb, "cl_f": 100e-12, "itotal_a": 0.05 * gm,
             "pm_deg": [90.0 - math.degrees(math.atan(ugb / 2.5e6))], "saturated": True}
    if cc > 7e-12:
        point["pm_deg"] = []
    return {"fast": {"light": point, "heavy": point},
            "retention": {"light": point, "heavy": point},
            "checks": [{"name": "fast_light_ff_hot", "saturated": gm < 90e-6}]}


def run_stand_in(tmp_path, name, workers):
    settings = Settings(population=8, generations=6, seed=3, mutation_rate=0.5)
    record = tmp_path / name
    best = size.search(size.to_variables(STAND_IN), stand_in_amplifier, settings, workers,
                       record, tmp_path / "work" / name, log=lambda line: None)
    return best, record


def test_runner_records_every_generation(tmp_path):
    best, record = run_stand_in(tmp_path, "serial", 1)

    settings = json.loads((record / "settings.json").read_text())
    assert settings["seed"] == 3 and settings["workers"] == 1
    assert settings["evaluations"] == 48 and settings["evaluation_seconds"] > 0.0
    assert settings["variables"][1] == {"name": "cc", "lower": 0.5e-12, "upper": 8e-12, "bits": 8, "scale": "log"}
    assert settings["end_time"]

    with open(record / "history.csv") as handle:
        history = list(csv.DictReader(handle))
    assert [int(row["generation"]) for row in history] == list(range(6))
    with open(record / "evaluations.csv") as handle:
        evaluations = list(csv.DictReader(handle))
    assert len(evaluations) == 48

    stored = json.loads((record / "best.json").read_text())
    assert stored["fitness"] == best["fitness"] == max(float(row["fitness"]) for row in evaluations)
    assert best["fitness"] > 0.0 and set(stored["modes"]) == {"fast", "retention"}
    assert (tmp_path / "work" / "serial" / "slot_00" / "deck.sp").is_file()


def test_runner_survives_failed_evaluations(tmp_path):
    _, record = run_stand_in(tmp_path, "serial", 1)
    with open(record / "evaluations.csv") as handle:
        evaluations = list(csv.DictReader(handle))
    reasons = {size.category(row["reason"]) for row in evaluations}
    assert {"error", "invalid"} <= reasons
    for row in evaluations:
        if size.category(row["reason"]) in ("error", "invalid"):
            assert float(row["fitness"]) == 0.0


def test_runner_is_reproducible_across_worker_counts(tmp_path):
    _, serial = run_stand_in(tmp_path, "serial", 1)
    _, parallel = run_stand_in(tmp_path, "parallel", 2)

    def table(record):
        with open(record / "evaluations.csv") as handle:
            return [row[:-1] for row in csv.reader(handle)]

    assert table(serial) == table(parallel)


def test_runner_stops_when_nothing_evaluates(tmp_path):
    def broken(values, workdir):
        raise FileNotFoundError("ngspice")

    with pytest.raises(size.EvaluationBroken):
        size.search(size.to_variables(STAND_IN), broken, Settings(population=4, generations=3), 1,
                    tmp_path / "record", tmp_path / "work", log=lambda line: None)
    assert json.loads((tmp_path / "record" / "settings.json").read_text())["evaluations"] == 4
