"""SKY130 model headers for ngspice runs made outside signoff (gm/ID tables, sizing)."""

import math
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pandrop.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = (None, "low", "high")

FET_MODELS = [
    "models_global", "models_fet", "models_bjt", "models_diodes",
    "models_resistors", "models_capacitors",
]


class KitError(RuntimeError):
    pass


def corners():
    """The locked corners, by name."""
    if not LIMITS.is_file():
        raise KitError(f"limits file missing: {LIMITS}")
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {c["name"]: c for c in table.get("corner", [])}
    if not found:
        raise KitError(f"no [[corner]] in {LIMITS}")
    return found


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"no sky130A combined models under {path}")
    return path


def header(corner, vdd=None, temp=None):
    """Include lines, temperature and supply for one locked corner, as signoff builds them."""
    table = corners()
    if corner not in table:
        raise KitError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    c = table[corner]
    return build(c["process"], c["vdd"] if vdd is None else vdd, c["temp"] if temp is None else temp,
                 c.get("res"), c.get("cap"), label=corner)


def build(process, vdd, temp, res=None, cap=None, label=None):
    """The same header for any process, supply, temperature and passives (None is typical)."""
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}; known: {', '.join(PROCESSES)}")
    for name, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise KitError(f"{name}={level!r} is not low, high or typical")
    for name, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{name}={value!r} is not a number")
    if vdd <= 0:
        raise KitError(f"vdd={vdd} must be positive")

    base = combined()
    cont = base / "continuous"
    rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    needed = [
        cont / f"parameters_fet_{process}.spice",
        cont / f"parameters_res_{res or 'nom'}.spice",
        cont / f"parameters_cap_{cap or 'nom'}.spice",
        base / "corners" / f"{process}.spice",
        base / "rescap" / f"{rescap}.spice",
        base / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise KitError(f"process {process}, res={res} cap={cap}: the kit has no {', '.join(missing)}")

    lines = [
        f"* {label or process}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        *(f".include {path}" for path in needed[:3]),
    ]
    lines += [f".include {cont}/{name}.spice" for name in FET_MODELS]
    lines.append(f".include {needed[3]}")
    special = base / "corners" / process / "specialized_cells.spice"
    if special.is_file():
        lines.append(f".include {special}")
    lines += [f".include {needed[4]}", f".include {needed[5]}"]
    lines.append(".option seed=1")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"
