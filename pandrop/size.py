"""Error amplifier sizing: the AHQGA search over pandrop.amp_eval, scored by pandrop.fitness."""

import argparse
import collections
import concurrent.futures
import csv
import datetime
import importlib
import json
import math
import pathlib
import platform
import shutil
import sys
import time

import numpy as np

from pandrop import fitness
from pandrop.ahqga import AHQGA, Settings, Variable
from pandrop.kit import ROOT

REASON_LENGTH = 300


def load_design():
    """VARIABLES and evaluate from the circuit side, imported only when a search starts."""
    module = importlib.import_module("pandrop.amp_eval")
    for name in ("VARIABLES", "evaluate"):
        if not hasattr(module, name):
            raise ImportError(f"pandrop.amp_eval has no {name}")
    return module.VARIABLES, module.evaluate


def to_variables(table):
    variables = []
    for row in table:
        if len(row) != 5:
            raise ValueError(f"variable row {row!r}: expected (name, lower, upper, bits, scale)")
        name, lower, upper, bits, scale = row
        variables.append(Variable(str(name), float(lower), float(upper), int(bits), str(scale)))
    return variables


def _now():
    return datetime.datetime.now().astimezone().isoformat(timespec="seconds")


def _one_line(text):
    text = " ".join(str(text).split())
    return text if len(text) <= REASON_LENGTH else text[:REASON_LENGTH - 3] + "..."


# One evaluation, run inside a worker

def evaluate_one(task):
    evaluate, values, workdir = task
    workdir = pathlib.Path(workdir)

    # The slot folder is reused every generation. Clear it first so a failed run can never
    # leave an earlier design's outputs behind to be read as its own.
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)

    start = time.perf_counter()
    outcome = {"fitness": 0.0, "reason": "", "modes": None}
    try:
        result = evaluate(dict(values), workdir)
    except Exception as error:
        outcome["reason"] = _one_line(f"error: {type(error).__name__}: {error}")
    else:
        try:
            scored = fitness.score(result)
        except ValueError as error:
            outcome["reason"] = _one_line(f"invalid: {error}")
        else:
            outcome.update(fitness=scored.fitness, reason=_one_line(scored.reason), modes=scored.modes)
    outcome["seconds"] = time.perf_counter() - start
    return outcome


def category(reason):
    return reason.split(":", 1)[0] if reason else ""


# Records

class Record:
    def __init__(self, folder, variables):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.names = [variable.name for variable in variables]

        self.history_file = open(self.folder / "history.csv", "w", newline="")
        self.history = csv.writer(self.history_file)
        self.history.writerow(["generation", "best_so_far", "best", "mean", "worst",
                               "zero_count", "zero_reasons", "seconds"])

        self.evaluations_file = open(self.folder / "evaluations.csv", "w", newline="")
        self.evaluations = csv.writer(self.evaluations_file)
        self.evaluations.writerow(["generation", "index", *self.names, "fitness", "reason", "seconds"])

    def write_json(self, name, content):
        path = self.folder / name
        path.write_text(json.dumps(content, indent=2) + "\n")

    def add_generation(self, generation, population, outcomes, best_so_far, zero_reasons, seconds):
        for index, (values, outcome) in enumerate(zip(population, outcomes)):
            self.evaluations.writerow([generation, index, *(values[name] for name in self.names),
                                       outcome["fitness"], outcome["reason"], f"{outcome['seconds']:.3f}"])
        scores = [outcome["fitness"] for outcome in outcomes]
        reasons = ";".join(f"{name}={count}" for name, count in sorted(zero_reasons.items()))
        self.history.writerow([generation, best_so_far, max(scores), float(np.mean(scores)), min(scores),
                               sum(zero_reasons.values()), reasons, f"{seconds:.3f}"])
        self.evaluations_file.flush()
        self.history_file.flush()

    def close(self):
        self.history_file.close()
        self.evaluations_file.close()


# Search

class EvaluationBroken(RuntimeError):
    pass


def _relative(path):
    """A path as recorded: relative to the project where it lies inside it."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def search(variables, evaluate, settings, workers, record_folder, workdir, log=print):
    """Run every generation and record it. Returns the best evaluation as a dict."""
    if workers < 1:
        raise ValueError("workers must be at least 1")
    variables = list(variables)
    workdir = pathlib.Path(workdir)
    engine = AHQGA(variables, settings)
    record = Record(record_folder, variables)

    about = {
        "command": ["python3", "-m", "pandrop.size"] + sys.argv[1:],
        "seed": settings.seed,
        "population": settings.population,
        "generations": settings.generations,
        "crossover_rate": settings.crossover_rate,
        "mutation_rate": settings.mutation_rate,
        "mutation": "Pauli-X on one random gene of each chromosome picked with the mutation rate",
        "dtheta0": settings.dtheta0,
        "dtheta0_over_pi": settings.dtheta0 / math.pi,
        "tournament": settings.tournament,
        "workers": workers,
        "variables": [{"name": v.name, "lower": v.lower, "upper": v.upper, "bits": v.bits, "scale": v.scale}
                      for v in variables],
        "genes": engine.genes,
        "bit_order": "first bit of each variable is the most significant",
        "workdir": _relative(workdir),
        "python": platform.python_version(),
        "numpy": np.__version__,
        "start_time": _now(),
        "end_time": None,
        "evaluation_seconds": None,
        "evaluations": 0,
        "failed_evaluations": 0,
    }
    record.write_json("settings.json", about)

    pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers) if workers > 1 else None
    best = None
    seconds_total = 0.0
    try:
        for generation in range(settings.generations):
            started = time.perf_counter()
            population = engine.ask()
            tasks = [(evaluate, values, workdir / f"slot_{index:02d}") for index, values in enumerate(population)]
            outcomes = list(pool.map(evaluate_one, tasks)) if pool else [evaluate_one(task) for task in tasks]

            scores = [outcome["fitness"] for outcome in outcomes]
            engine.tell(scores)
            if engine.best.generation == generation:
                leader = engine.best.index
                best = {
                    "fitness": outcomes[leader]["fitness"],
                    "generation": generation,
                    "index": leader,
                    "values": population[leader],
                    "bits": "".join(str(bit) for bit in engine.best.bits),
                    "reason": outcomes[leader]["reason"],
                    "modes": outcomes[leader]["modes"],
                }
                record.write_json("best.json", best)

            zero_reasons = collections.Counter(category(o["reason"]) for o in outcomes if o["fitness"] == 0.0)
            failed = zero_reasons["error"] + zero_reasons["invalid"]
            about["evaluations"] += len(outcomes)
            about["failed_evaluations"] += failed
            seconds_total += sum(outcome["seconds"] for outcome in outcomes)
            elapsed = time.perf_counter() - started
            record.add_generation(generation, population, outcomes, engine.best.fitness, zero_reasons, elapsed)

            reasons = ", ".join(f"{name} {count}" for name, count in sorted(zero_reasons.items()))
            log(f"generation {generation + 1}/{settings.generations}: best {engine.best.fitness:.4g}"
                f"  this {max(scores):.4g} mean {np.mean(scores):.4g} worst {min(scores):.4g}"
                f"  zero {sum(zero_reasons.values())}{f' ({reasons})' if reasons else ''}  {elapsed:.1f} s")

            if generation == 0 and zero_reasons["error"] == len(outcomes):
                raise EvaluationBroken(f"every evaluation of the first generation raised, "
                                       f"for example {outcomes[0]['reason']}")
    finally:
        if pool:
            pool.shutdown(cancel_futures=True)
        record.close()
        about["end_time"] = _now()
        if about["evaluations"]:
            about["evaluation_seconds"] = seconds_total / about["evaluations"]
        record.write_json("settings.json", about)
    return best


# Command line

def arguments(argv):
    defaults = Settings()
    parser = argparse.ArgumentParser(prog="python3 -m pandrop.size", description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--population", type=int, default=defaults.population)
    parser.add_argument("--generations", type=int, default=defaults.generations)
    parser.add_argument("--seed", type=int, default=defaults.seed)
    parser.add_argument("--crossover-rate", type=float, default=defaults.crossover_rate)
    parser.add_argument("--mutation-rate", type=float, default=defaults.mutation_rate)
    parser.add_argument("--dtheta0", type=float, default=defaults.dtheta0, help="radians")
    parser.add_argument("--tournament", type=int, default=defaults.tournament)
    parser.add_argument("--record", type=pathlib.Path, default=pathlib.Path("runs/sizing"))
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "sizing")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    settings = Settings(population=options.population, generations=options.generations,
                        crossover_rate=options.crossover_rate, mutation_rate=options.mutation_rate,
                        dtheta0=options.dtheta0, tournament=options.tournament, seed=options.seed)
    try:
        table, evaluate = load_design()
    except ImportError as error:
        print(f"size: cannot load the amplifier evaluation: {error}", file=sys.stderr)
        return 1

    try:
        best = search(to_variables(table), evaluate, settings, options.workers, options.record, options.workdir)
    except EvaluationBroken as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    if best["fitness"] > 0.0:
        values = ", ".join(f"{name}={value:.4g}" for name, value in best["values"].items())
        print(f"best fitness {best['fitness']:.4g} in generation {best['generation'] + 1}: {values}")
    else:
        print(f"no design met the limits; first reason: {best['reason']}")
    print(f"records in {options.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
