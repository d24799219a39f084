"""Model testbench: block runs at the corner, the model's figures, and the transistors' start-up."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pandrop import model, spice, waves  # noqa: E402

import model_accuracy  # noqa: E402
import model_noise  # noqa: E402
import model_startup  # noqa: E402

PARTS = [model_startup, model_accuracy, model_noise]


def collect(session):
    values, curves = {}, {}
    for part in PARTS:
        found = part.run(session)
        for name, (value, unit) in found.get("values", {}).items():
            if name in values:
                raise model.ModelError(f"parameter {name} comes from two block runs")
            values[name] = {"value": value, "unit": unit}
        for name, curve in found.get("curves", {}).items():
            if name in curves:
                raise model.ModelError(f"curve {name} comes from two block runs")
            curves[name] = curve
    return values, curves


def main():
    session = spice.Session.from_signoff()
    values, curves = collect(session)
    parameters = model.Parameters({"corner": session.corner, "values": values, "curves": curves})
    model.save(parameters, session.folder / "parameters.json")
    for name, (value, unit) in sorted(parameters.values.items()):
        print(f"# parameter {name} {value:.6g} {unit}")
    for part in PARTS:
        for name, value in part.figures(parameters, session):
            waves.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, spice.SimulationError, waves.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
