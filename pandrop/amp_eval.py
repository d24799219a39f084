"""Loop figures of one error amplifier sizing, from ngspice, for pandrop.size.

We write sized copies of error_amp and pass_stage, place them in the regulator with the
loop broken at the active pass gate of each mode and at the INN input, each by the two-run
probe of benches/stability.sp, and read the margin at every crossing of the first, the
crossover of the second and the saturation of every amplifying device, at tt and at ff_hot.
"""

import json
import math
import os
import pathlib
import re
import subprocess

from pandrop import kit, loop, measure, waves

CELLS = kit.ROOT / "cells"
CELL_NAMES = ("bias_bank", "error_amp", "core", "pass_stage", "divider", "soft_start", "pandrop")

# name, lower, upper, bits, scale
VARIABLES = [
    ("pair_w_um", 30.0, 480.0, 7, "log"),
    ("pair_l_um", 0.18, 0.5, 6, "linear"),
    ("load_w_um", 2.5, 40.0, 7, "log"),
    ("load_l_um", 0.5, 8.0, 7, "log"),
    ("follower_w_um", 4.0, 32.0, 7, "log"),
    ("follower_units", 30.0, 48.0, 6, "linear"),
    ("tail_units", 6.0, 15.0, 6, "linear"),
    ("cc_pf", 1.0, 4.0, 7, "linear"),
    ("rz_kohm", 0.5, 5.0, 7, "log"),
    ("retention_follower_fingers", 20.0, 40.0, 5, "linear"),
    ("retention_follower_l_um", 0.20, 0.25, 4, "linear"),
    ("retention_follower_units", 30.0, 60.0, 6, "linear"),
]

CL_F = 100e-12

# (mode, end), MODE high, load
POINTS = [
    (("fast", "light"), True, 100e-6),
    (("fast", "heavy"), True, 5e-3),
    (("retention", "light"), False, 1e-6),
    (("retention", "heavy"), False, 200e-6),
]

# ff_hot at 1.98 V and the lightest load of each mode puts the gate at its highest.
CHECK_CORNER = "ff_hot"
CHECKS = [
    ("ff_hot_1v98_fast_100ua", True, 100e-6),
    ("ff_hot_1v98_retention_1ua", False, 1e-6),
]

SWEEP = "dec 40 10 1g"

# Each break holds a series source V (driven side +) and a current source into the
# driven side. A gate break in the inactive mode is a plain wire. The INN gate of a wide
# pair is no longer a high impedance against the FB node above a few MHz, so the INN
# break takes two runs as the gate breaks do.
PROBES = {
    "fast": ("fast_pass", "VIF", "IIF"),
    "retention": ("ret_pass", "VIR", "IIR"),
    "feedback": ("fb_amp", "VX", "IX"),
}

# bench nets of the ports of pandrop_loop, by port name; the clamp's OVR is joined
NETS = {
    "VIN": "vin", "VSS": "0", "VREF": "vref", "IBIAS": "ibias", "EN": "en", "MODE": "mode",
    "VOUT": "vout", "FAST_AMP": "fast_amp", "FAST_PASS": "fast_pass",
    "RET_AMP": "ret_amp", "RET_PASS": "ret_pass", "FB_DIV": "fb", "FB_AMP": "fb_amp",
    "OVR_AMP": "ovr", "OVR_PASS": "ovr",
}

# Devices held to |V_DS| > |V_DSAT|, with the modes in which they amplify. Each follower,
# its source and its pass device are checked only in their own mode, because in the other
# one the follower's drain is open and its gate is parked at VIN. Switches, pull-ups, the
# load sense and the clamp are left out.
AMPLIFYING = [
    ("error_amp", "XMT", ("fast", "retention")),
    ("error_amp", "XMN", ("fast", "retention")),
    ("error_amp", "XMP", ("fast", "retention")),
    ("error_amp", "XML1", ("fast", "retention")),
    ("error_amp", "XML2", ("fast", "retention")),
    ("error_amp", "XMF", ("fast",)),
    ("error_amp", "XFF", ("fast",)),
    ("error_amp", "XMR", ("retention",)),
    ("error_amp", "XFR", ("retention",)),
    ("pass_stage", "XMP", ("fast",)),
    ("pass_stage", "XMR", ("retention",)),
]
CORE_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# Drawing rules. The MIM and res_high_po terms were fitted to ngspice at tt: the cap to
# 0.1 % from 1 pF to 4 pF, the resistor to 1 Ohm from 0.3 um to 13 um.
GRID_UM = 0.01
MIM_AREA_F_UM2 = 2.0e-15
MIM_EDGE_F_UM = 0.151e-15
RES_WIDTH_UM = 0.69
RES_SQUARE_OHM = 325.0
RES_HEADS_OHM = 410.0
RES_END_UM = 0.247
RES_MIN_LENGTH_UM = 0.5

ERROR_LINE = re.compile(
    r"^\s*(fatal )?error\b|simulation\(s\) aborted|simulation interrupted|"
    r"iteration limit reached|timestep too small",
    re.IGNORECASE,
)


class EvaluationError(RuntimeError):
    pass


# Geometry

def snap(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 6)


def count(value):
    return int(math.floor(value + 0.5))


def mosfet(width, length=None):
    """w, l and the diffusion of one finger, drawn as in the cells."""
    width = snap(width)
    geometry = {"w": width}
    if length is not None:
        geometry["l"] = snap(length)
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    geometry.update({"ad": area, "as": area, "pd": perimeter, "ps": perimeter})
    return geometry


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 of this value."""
    edge = 4 * MIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA_F_UM2 * capacitance)) / (2 * MIM_AREA_F_UM2)
    return snap(side)


def resistor_length(resistance, units=1):
    return (units * resistance - RES_HEADS_OHM) / RES_SQUARE_OHM * RES_WIDTH_UM - RES_END_UM


def rz_geometry(resistance):
    """Length and parallel count of res_high_po w=0.69 for this value.

    Below about 760 Ohm a single unit would need a body shorter than 0.5 um, where the
    heads set the value, so we place two or more longer units in parallel.
    """
    units = 1
    while resistor_length(resistance, units) < RES_MIN_LENGTH_UM:
        units += 1
    return snap(resistor_length(resistance, units)), units


def device_changes(values):
    """New parameters of every sized device, by cell and device name."""
    missing = [name for name, *_ in VARIABLES if name not in values]
    if missing:
        raise EvaluationError(f"values lack {', '.join(missing)}")
    value = {name: float(values[name]) for name, *_ in VARIABLES}
    bad = [name for name, number in value.items() if not math.isfinite(number) or number <= 0]
    if bad:
        raise EvaluationError(f"values not positive and finite: {', '.join(bad)}")

    pair = mosfet(value["pair_w_um"], value["pair_l_um"])
    load = mosfet(value["load_w_um"], value["load_l_um"])
    finger = mosfet(value["follower_w_um"])
    retention_finger = {"l": snap(value["retention_follower_l_um"]),
                        "m": count(value["retention_follower_fingers"])}
    side = mim_side(value["cc_pf"] * 1e-12)
    rz_length, rz_units = rz_geometry(value["rz_kohm"] * 1e3)
    return {
        "error_amp": {
            "XMT": {"m": count(value["tail_units"])},
            "XMN": pair,
            "XMP": pair,
            "XML1": load,
            "XML2": load,
            "XMF": {"m": count(value["follower_units"])},
            "XFF": finger,
            "XMR": {"m": count(value["retention_follower_units"])},
            "XFR": retention_finger,
        },
        "pass_stage": {
            "XCC": {"w": side, "l": side},
            "XRZ": {"l": rz_length, "m": rz_units if rz_units > 1 else None},
        },
    }


# Netlist text

def _format(value):
    return str(value) if isinstance(value, int) else f"{value:.10g}"


def set_parameters(line, parameters):
    """A device line with these key=value fields replaced, added, or removed where None."""
    pending = dict(parameters)
    fields = []
    for field in line.split():
        key, equals, _ = field.partition("=")
        if equals and key.lower() in pending:
            value = pending.pop(key.lower())
            if value is not None:
                fields.append(f"{key}={_format(value)}")
            continue
        fields.append(field)
    fields += [f"{key}={_format(value)}" for key, value in pending.items() if value is not None]
    return " ".join(fields)


def substitute(text, changes, cell="cell"):
    """Cell text with the named devices resized. Every named device must appear once."""
    lines = text.splitlines()
    wanted = {name.upper(): name for name in changes}
    found = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].upper() not in wanted:
            continue
        name = fields[0].upper()
        if name in found:
            raise EvaluationError(f"{cell}: device {name} appears twice")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise EvaluationError(f"{cell}: device {name} continues on a + line")
        found.add(name)
        lines[index] = set_parameters(line, changes[wanted[name]])
    missing = sorted(set(wanted) - found)
    if missing:
        raise EvaluationError(f"{cell}: no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def first_field(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def instance_of(line):
    """Subcircuit or model of an X line, the last field that is not a parameter."""
    plain = [field for field in line.split() if "=" not in field]
    return plain[-1].lower() if len(plain) >= 2 else ""


def split_header(fields):
    """Ports and parameters of a .subckt line."""
    ports = []
    for index, field in enumerate(fields[2:], start=2):
        if "=" in field or field.lower() == "params:":
            return ports, fields[index:]
        ports.append(field)
    return ports, []


def subckt(text, name, where):
    """Ports, parameters and body lines of one .subckt in a cell's text."""
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if [field.lower() for field in line.split()[:2]] == [".subckt", name.lower()]), None)
    if start is None:
        raise EvaluationError(f"{where} has no .subckt {name}")
    end = next((i for i in range(start + 1, len(lines)) if first_field(lines[i]) == ".ends"), None)
    if end is None:
        raise EvaluationError(f"{where}: {name} has no .ends")
    ports, parameters = split_header(lines[start].split())
    return ports, parameters, lines[start + 1:end]


def instance(body, cell, parent):
    """Index of the one instance of a subcircuit in a body."""
    found = [i for i, line in enumerate(body) if first_field(line).startswith("x") and instance_of(line) == cell]
    if len(found) != 1:
        raise EvaluationError(f"{parent} must hold exactly one {cell}, found {len(found)}")
    return found[0]


def node_of(line, ports, port, where):
    """Node on one port of an instance line, by the port's name in the subcircuit."""
    names = [name.upper() for name in ports]
    if port.upper() not in names:
        raise EvaluationError(f"{where} has no port {port}")
    nodes = [field for field in line.split() if "=" not in field][1:-1]
    if len(nodes) != len(ports):
        raise EvaluationError(f"{where}: {first_field(line)} has {len(nodes)} nodes for {len(ports)} ports")
    return names.index(port.upper()), nodes[names.index(port.upper())]


def feedback_break(top_text, core_text, amp_text):
    """Ports of pandrop_loop and the instance paths of the amplifier and the pass stage.

    The amplifier sits in core, so we follow INN from error_amp up through core's port to
    the core instance of pandrop_loop, which must bring it out on the port that the bench
    drives as the driven side of the INN break.
    """
    amp_ports = subckt(amp_text, "error_amp", "cells/error_amp.spice")[0]
    core_ports, _, core_body = subckt(core_text, "core", "cells/core.spice")
    amp = instance(core_body, "error_amp", "core")
    _, inner = node_of(core_body[amp], amp_ports, "INN", "error_amp")
    if inner.upper() not in (port.upper() for port in core_ports):
        raise EvaluationError(f"core: the INN node {inner} of error_amp is not a port of core")

    ports, _, body = subckt(top_text, "pandrop_loop", "cells/pandrop.spice")
    core = instance(body, "core", "pandrop_loop")
    passing = instance(body, "pass_stage", "pandrop_loop")
    _, node = node_of(body[core], core_ports, inner, "core")
    if NETS.get(node.upper()) != "fb_amp":
        raise EvaluationError(f"the feedback node {node} is not the port FB_AMP of pandrop_loop")

    paths = {"error_amp": f"{first_field(body[core])}.{first_field(core_body[amp])}",
             "pass_stage": first_field(body[passing])}
    return ports, paths


# Testbench

def device_models(texts):
    """Model of every amplifying device, read from the sized cells."""
    models = {}
    for cell, device, _ in AMPLIFYING:
        line = next((line for line in texts[cell].splitlines() if first_field(line) == device.lower()), None)
        if line is None:
            raise EvaluationError(f"{cell}: no device {device}")
        model = instance_of(line)
        if model not in CORE_FETS:
            raise EvaluationError(f"{cell}: {device} is {model}, not a core MOSFET")
        models[(cell, device)] = model
    return models


def label(cell, device):
    return f"{'amp' if cell == 'error_amp' else 'pass'}_{device.lower()}"


def amplifying(mode):
    return [(cell, device) for cell, device, modes in AMPLIFYING if mode in modes]


def dut_line(ports):
    """The regulator instance, its ports tied to the bench nets by name."""
    unknown = [port for port in ports if port.upper() not in NETS]
    if unknown:
        raise EvaluationError(f"pandrop_loop has ports the bench does not drive: {', '.join(unknown)}")
    nets = [NETS[port.upper()] for port in ports]
    absent = sorted(set(NETS.values()) - set(nets))
    if absent:
        raise EvaluationError(f"pandrop_loop lacks the ports of the bench nets {', '.join(absent)}")
    return " ".join(["XDUT", *nets, "pandrop_loop"])


def probe_runs(wire, prefix, index):
    """The two AC runs of one break, each written to its own file."""
    node, series, shunt = PROBES[wire]
    lines = []
    for run, (on, off) in (("first", (series, shunt)), ("second", (shunt, series))):
        lines += [
            f"alter @{on}[acmag] = 1",
            f"alter @{off}[acmag] = 0",
            f"ac {SWEEP}",
            f"wrdata {prefix}_{wire}_{run}{index}.txt v({node}) i({series})",
        ]
    return lines + [f"alter @{shunt}[acmag] = 0"]


def bench(corner, cases, loops, ports, instances, models, prefix):
    """One deck for one corner: an operating point per case, and with loops four AC runs."""
    saved = [f"v({node}) i({series})" for node, series, _ in PROBES.values()]
    lines = [
        f"Pandrop amplifier sizing at {corner}",
        kit.header(corner).rstrip("\n"),
        ".include loop.spice",
        "",
        "VSUP vsup 0 {vdd}",
        "RSUP vsup vin 0.2",
        "VBS vbs 0 {vdd}",
        "IB vbs ibias 10u",
        "RBS ibias 0 20meg",
        "VREFS vrefs 0 0.6",
        "RREF vrefs vref 1k",
        "VENS ens 0 {vdd}",
        "REN ens en 1k",
        "VMODES modes 0 {vdd}",
        "RMODE modes mode 1k",
        "",
        "* loop broken at both gates and at INN",
        dut_line(ports),
        "VIF fast_pass fast_amp DC 0 AC 0",
        "IIF 0 fast_pass DC 0 AC 0",
        "VIR ret_pass ret_amp DC 0 AC 0",
        "IIR 0 ret_pass DC 0 AC 0",
        "VX fb_amp fb DC 0 AC 0",
        "IX 0 fb_amp DC 0 AC 0",
        "",
        "* NMOS mirror sink behind an ammeter",
        "VLOAD vout load DC 0",
        "ILREF vbs lref 100u",
        "XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58",
        "XLO load lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58",
        "",
        ".csparam vdd_level={vdd}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)} v(vout) v(xdut.x) i(VSUP) i(VLOAD)",
    ]
    for index, (_, fast, load) in enumerate(cases):
        mode = "fast" if fast else "retention"
        lines += [
            "",
            f"* case {index}, {mode}",
            f"alter @VMODES[dc] = {'vdd_level' if fast else 0}",
            f"alter @ILREF[dc] = {load:g}",
            "op",
        ]
        names = ["i(VSUP)", "i(VLOAD)", "v(vout)", "v(xdut.x)", f"v({PROBES[mode][0]})"]
        for cell, device in amplifying(mode):
            probe = f"@m.xdut.{instances[cell]}.{device.lower()}.m{models[(cell, device)]}"
            for parameter in ("vds", "vdsat"):
                name = f"{label(cell, device)}_{parameter}"
                lines.append(f"let {name} = {probe}[{parameter}]")
                names.append(name)
        lines.append(f"wrdata {prefix}_op{index}.txt {' '.join(names)}")
        if loops:
            lines += probe_runs(mode, prefix, index) + probe_runs("feedback", prefix, index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir):
    workdir = pathlib.Path(workdir)
    log_path = workdir / f"{pathlib.Path(deck).stem}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise EvaluationError("ngspice is not on PATH") from error
    log = done.stdout + done.stderr
    log_path.write_text(log)
    check_log(log, done.returncode, log_path)


def check_log(log, returncode, where):
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {returncode}"
        raise EvaluationError(f"ngspice failed: {detail} (see {where})")


# Results

def read_operating_point(path):
    """The one row of an operating point wrdata file, by lower-case vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EvaluationError(f"{path}: no such file (did the simulation run?)")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise EvaluationError(f"{path}: expected a header and one row, found {len(rows)} lines")
    names, fields = rows
    if len(names) != len(fields):
        raise EvaluationError(f"{path}: {len(names)} names but {len(fields)} values")
    table = {}
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            raise EvaluationError(f"{path}: unparsed value {field!r} of {name}") from None
        if not math.isfinite(value):
            raise EvaluationError(f"{path}: {name} is {value}")
        table[name.lower()] = value
    return table


def _value(table, name, path):
    if name.lower() not in table:
        raise EvaluationError(f"{path}: no vector {name}")
    return table[name.lower()]


def saturation(table, mode, path):
    """The amplifying devices with |V_DS| at or below |V_DSAT|, with both values."""
    failing = []
    for cell, device in amplifying(mode):
        vds = abs(_value(table, f"{label(cell, device)}_vds", path))
        vdsat = abs(_value(table, f"{label(cell, device)}_vdsat", path))
        if vds <= vdsat:
            failing.append(f"{cell}.{device} |vds| {vds:.3f} V, vdsat {vdsat:.3f} V")
    return failing


def _frequency(table, path):
    return [value.real for value in waves.column(table, "frequency", path)]


def probe_loop(workdir, prefix, index, wire):
    """Return ratio of one broken wire from its two runs, as benches/stability_post.py takes it."""
    node, source, _ = PROBES[wire]
    first_path = workdir / f"{prefix}_{wire}_first{index}.txt"
    second_path = workdir / f"{prefix}_{wire}_second{index}.txt"
    first, second = waves.read(first_path), waves.read(second_path)
    freq = _frequency(first, first_path)
    if _frequency(second, second_path) != freq:
        raise EvaluationError(f"{prefix} case {index}: the two {wire} runs have different frequencies")
    v_r1 = waves.column(first, f"v({node})", first_path)
    v_r2 = waves.column(second, f"v({node})", second_path)
    i_1 = [-value for value in waves.column(first, f"i({source})", first_path)]
    i_2 = [-value for value in waves.column(second, f"i({source})", second_path)]
    ratio = [loop.return_ratio(*point)[0] for point in zip(v_r1, i_1, v_r2, i_2)]
    return freq, ratio


def read_point(workdir, prefix, index, mode):
    where = f"{prefix} case {index} ({mode})"
    path = workdir / f"{prefix}_op{index}.txt"
    table = read_operating_point(path)
    failing = saturation(table, mode, path)
    supply = -_value(table, "i(VSUP)", path)
    load = _value(table, "i(VLOAD)", path)
    try:
        crossings = measure.loop_crossings(*probe_loop(workdir, prefix, index, mode))
    except (ValueError, waves.WaveError) as error:
        raise EvaluationError(f"{where}, loop at the {mode} gate: {error}") from None
    try:
        outer = measure.loop_crossings(*probe_loop(workdir, prefix, index, "feedback"))
    except (ValueError, waves.WaveError) as error:
        raise EvaluationError(f"{where}, loop at INN: {error}") from None
    return {
        "ugb_hz": outer[0]["freq"],
        "cl_f": CL_F,
        "itotal_a": supply - load,
        "pm_deg": [crossing["pm_deg"] for crossing in crossings],
        "saturated": not failing,
        "unsaturated": failing,
        "crossings_hz": [crossing["freq"] for crossing in crossings],
        "load_a": load,
        "vout_v": _value(table, "v(vout)", path),
        "x_v": _value(table, "v(xdut.x)", path),
        "gate_v": _value(table, f"v({PROBES[mode][0]})", path),
    }


def collect_points(workdir, prefix="typical"):
    result = {"fast": {}, "retention": {}}
    for index, ((mode, end), _, _) in enumerate(POINTS):
        result[mode][end] = read_point(workdir, prefix, index, mode)
    return result


def collect_checks(workdir, prefix="checks"):
    checks = []
    for index, (name, fast, _) in enumerate(CHECKS):
        path = workdir / f"{prefix}_op{index}.txt"
        table = read_operating_point(path)
        mode = "fast" if fast else "retention"
        failing = saturation(table, mode, path)
        checks.append({"name": name, "saturated": not failing, "unsaturated": failing,
                       "vout_v": _value(table, "v(vout)", path),
                       "x_v": _value(table, "v(xdut.x)", path),
                       "gate_v": _value(table, f"v({PROBES[mode][0]})", path)})
    return checks


# Evaluation

def read_cells(folder=CELLS):
    paths = {name: folder / f"{name}.spice" for name in CELL_NAMES}
    return {name: path.read_text() for name, path in paths.items() if path.is_file()}


# The cells are read once, when the search imports this module, and its workers inherit
# the copy. An edit to cells/ during a run then cannot mix two netlists in one record.
SNAPSHOT = read_cells()


def write_cells(values, workdir, cells=None):
    """Every cell of the regulator, the sized ones and the top level, into workdir.

    Returns the sized texts, the ports of pandrop_loop and the instance paths.
    """
    cells = SNAPSHOT if cells is None else cells
    missing = [name for name in CELL_NAMES if name not in cells]
    if missing:
        raise EvaluationError(f"cell missing: {', '.join(f'cells/{name}.spice' for name in missing)}")
    changes = device_changes(values)
    texts = {name: cells[name] for name in ("bias_bank", "core", "divider", "soft_start")}
    for name in ("error_amp", "pass_stage"):
        texts[name] = substitute(cells[name], changes[name], name)
    for name, text in texts.items():
        (workdir / f"{name}.spice").write_text(text)

    ports, instances = feedback_break(cells["pandrop"], texts["core"], texts["error_amp"])
    (workdir / "loop.spice").write_text(cells["pandrop"])
    return texts, ports, instances


def evaluate(values, workdir):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    texts, ports, instances = write_cells(values, workdir)
    models = device_models(texts)

    (workdir / "typical.sp").write_text(bench("tt", POINTS, True, ports, instances, models, "typical"))
    run_ngspice("typical.sp", workdir)
    result = collect_points(workdir)

    (workdir / "checks.sp").write_text(bench(CHECK_CORNER, CHECKS, False, ports, instances, models, "checks"))
    run_ngspice("checks.sp", workdir)
    result["checks"] = collect_checks(workdir)

    (workdir / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    return result
