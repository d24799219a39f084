"""SKY130 model headers for ngspice runs made outside signoff (gm/ID tables, sizing)."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pandrop.limits.toml"

RESCAP = {
    (None, None): "res_typical__cap_typical",
    ("high", "high"): "res_high__cap_high",
    ("low", "low"): "res_low__cap_low",
}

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
    """Include lines, temperature and supply for one corner, as signoff builds them."""
    table = corners()
    if corner not in table:
        raise KitError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    c = table[corner]
    process = c["process"]
    res, cap = c.get("res"), c.get("cap")
    if (res, cap) not in RESCAP:
        raise KitError(f"corner {corner}: res={res} cap={cap} not supported")
    base = combined()
    cont = base / "continuous"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{res or 'nom'}.spice",
        f".include {cont}/parameters_cap_{cap or 'nom'}.spice",
    ]
    lines += [f".include {cont}/{name}.spice" for name in FET_MODELS]
    lines.append(f".include {base}/corners/{process}.spice")
    special = base / "corners" / process / "specialized_cells.spice"
    if special.is_file():
        lines.append(f".include {special}")
    lines.append(f".include {base}/rescap/{RESCAP[(res, cap)]}.spice")
    lines.append(f".include {base}/rescap/{RESCAP[(res, cap)]}__lin.spice")
    lines.append(".option seed=1")
    lines.append(f".temp {c['temp'] if temp is None else temp}")
    lines.append(f".param vdd={c['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"
