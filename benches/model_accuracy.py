"""Accuracy block runs: first-stage gain, divider, pair offset, block currents and power-down leakage."""

import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import model, spice, waves  # noqa: E402

VREF = 0.6
TARGET = 1.2
LINE = (1.62, 1.98)
LINE_STEP = 0.09
MODES = {"fast": (100e-6, 5e-3), "retention": (1e-6, 200e-6)}
ENDS = ("light", "heavy")

# half of the 10 uA fast tail and of the 0.15 uA retention tail, at light load
HALF_TAIL = {"fast": 5e-6, "retention": 75e-9}

# seeded mismatch samples of each device of the pair and of the mirror load
SAMPLES = 300

# gain at which the first stage still counts as amplifying, against its peak
USABLE_GAIN = 0.05

# wake profile of the datasheet figure
WAKE_RATE_HZ = 1000.0
WAKE_DUTY = 0.01
RX_S = 5e-6
RX_LOAD_A = 5e-3
RETENTION_LOAD_A = 1e-6

# Each block's pin, renamed inside a copy of pandrop_loop so the testbench can
# place an ammeter or a source on it. The rest of the copy is the top level's
# own text, so the wire loads and the wiring stay those of the regulator.
RENAMED = {
    ("core", "INN"): "INN_PAIR",
    ("core", "VIN"): "VIN_CORE",
    ("pass_stage", "VIN"): "VIN_PASS",
    ("pass_stage", "VOUT"): "VOUT_PASS",
    ("pass_stage", "SENSE"): "SENSE_PASS",
    ("soft_start", "VIN"): "VIN_SS",
    ("divider", "VOUT"): "VOUT_DIV",
}
EXPORTED = ["X", "SENSE", "VREF_SS", *RENAMED.values()]


def subcircuit_ports(netlist_text):
    ports = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def probe_loop(session):
    """A copy of pandrop_loop, named pandrop_probe, with the pins in RENAMED brought out."""
    text = spice.top_level()
    match = re.search(r"^\.subckt pandrop_loop (.*?)$(.*?)^\.ends pandrop_loop", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError("top level: no pandrop_loop subcircuit")
    header, body = match.group(1).split(), match.group(2).splitlines()
    ports = subcircuit_ports(session.netlist.read_text())
    found = set()
    lines = []
    for line in body:
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise spice.SimulationError("pandrop_loop: continuation lines are not handled")
        if fields and fields[0][0] in "xX":
            nodes = [field for field in fields[1:] if "=" not in field]
            cell = nodes[-1]
            for (block, pin), net in RENAMED.items():
                if block != cell:
                    continue
                if block not in ports or pin not in ports[block]:
                    raise spice.SimulationError(f"{session.netlist}: {block} has no pin {pin}")
                fields[1 + ports[block].index(pin)] = net
                found.add((block, pin))
            line = " ".join(fields)
        lines.append(line)
    missing = set(RENAMED) - found
    if missing:
        raise spice.SimulationError(f"pandrop_loop: no instance of {sorted(missing)}")
    pins = [field for field in header if "=" not in field]
    options = [field for field in header if "=" in field]
    return "\n".join([f".subckt pandrop_probe {' '.join(pins + EXPORTED + options)}", *lines,
                      ".ends pandrop_probe"])


def testbench(session, extra):
    """The regulator with an ammeter on each renamed pin, EN high, and the given sources."""
    nodes = {"VIN": "vin", "VSS": "0", "VREF": "vref", "IBIAS": "ibias", "EN": "en", "MODE": "mode",
             "VOUT": "vout", "FAST_AMP": "gf", "FAST_PASS": "gf", "RET_AMP": "gr", "RET_PASS": "gr",
             "FB_DIV": "fb", "FB_AMP": "fb", "OVR_AMP": "ovr", "OVR_PASS": "ovr",
             "X": "x", "SENSE": "sense", "VREF_SS": "vref_ss", "INN_PAIR": "inn_pin",
             "VIN_CORE": "vin_core", "VIN_PASS": "vin_pass", "VOUT_PASS": "vout_pass",
             "SENSE_PASS": "sense_pass", "VIN_SS": "vin_ss", "VOUT_DIV": "vout_div"}
    loop = probe_loop(session)
    pins = [field for field in loop.split("\n", 1)[0].split()[2:] if "=" not in field]
    missing = [pin for pin in pins if pin not in nodes]
    if missing:
        raise spice.SimulationError(f"pandrop_probe: no testbench node for {', '.join(missing)}")
    return f"""{loop}
VSUP vin 0 {session.vdd}
EEN en 0 vin 0 1
EMODE mode 0 vin 0 1
IB 0 ibias 10u
RBS ibias 0 20meg
VREFS vref 0 {VREF}
XDUT {' '.join(nodes[pin] for pin in pins)} pandrop_probe
VCORE vin vin_core 0
VPASS vin vin_pass 0
VSOFT vin vin_ss 0
VPOUT vout_pass vout 0
VDIV vout vout_div 0
{extra}
"""


def check_sign(ratio, what):
    if ratio.real >= 0:
        raise spice.SimulationError(f"{what}: X rises with INP (gain {ratio:.3g}); the probe is not on the pair")


# First stage

def first_stage(session):
    """First-stage gain and transconductance, with the regulator's own loop setting the point.

    The loop holds the operating point at each load, and a 1 V AC source sits
    in series between FB and INN. Because v(X) is divided by the difference of
    the pair's own gate voltages, the ratio reads the first stage alone with
    its real load on X (the followers, the floor's pair, Cc and Rz to VOUT).
    A 1 F capacitor from X is open at 1 pHz, where the run reads A1, and
    shorts X at 1 Hz, where the current into it gives gm1. One AC run gives
    both from one operating point.
    """
    steps = round((LINE[1] - LINE[0]) / LINE_STEP)
    supplies = sorted({round(LINE[0] + k * LINE_STEP, 3) for k in range(steps + 1)} | {session.vdd})
    extra = [
        "VPAIR inn_pin fb dc 0 ac 1",
        "VSENSE sense_pass sense 0",
        "VXS x xc 0",
        "CXS xc 0 1",
        "ILOAD vout 0 100u",
        f".nodeset v(vout)={TARGET} v(fb)={VREF} v(vref_ss)={VREF}",
    ]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    cases = []
    for mode, (light, heavy) in MODES.items():
        control += [f"alter @emode[gain] = {1 if mode == 'fast' else 0}",
                    f"dc ILOAD {light} {heavy} {heavy - light} VSUP {LINE[0]} {LINE[1]} {LINE_STEP}",
                    f"wrdata dc_{mode}.txt v(vin) v(vout) v(x) i(vsense)"]
        outputs.append(f"dc_{mode}.txt")
        for supply in supplies:
            control.append(f"alter @vsup[dc] = {supply}")
            for end, load in zip(ENDS, (light, heavy)):
                name = f"ac_{mode}_{supply:.2f}_{end}.txt".replace("0.", "0p").replace("1.", "1p")
                control += [f"alter @iload[dc] = {load}", "ac dec 1 1e-12 1",
                            f"wrdata {name} v(x) v(vref_ss) v(inn_pin) i(vxs)"]
                outputs.append(name)
                cases.append((mode, supply, end, load, name))
    body = testbench(session, "\n".join(extra)) + ".control\n" + "\n".join(control) + "\n.endc\n"
    tables = session.run("first_stage", body, outputs)

    # settled points of each mode's sweep, by supply and load end
    points = {}
    for mode, loads in MODES.items():
        name = f"dc_{mode}.txt"
        table = tables[name]
        rows = zip(waves.column(table, "i-sweep", name), waves.column(table, "v(vin)", name),
                   waves.column(table, "v(vout)", name), waves.column(table, "v(x)", name),
                   waves.column(table, "i(vsense)", name))
        for load, supply, vout, x, sense in rows:
            if abs(vout - TARGET) > 0.05 * TARGET:
                raise spice.SimulationError(f"{name}: VOUT is {vout:.3f} V at {supply:.2f} V and {load:.3g} A")
            end = min(zip(ENDS, loads), key=lambda pair: abs(pair[1] - load))[0]
            points[(mode, round(supply, 2), end)] = (load, vout, x, sense)

    curves = {}
    values = {}
    for mode, supply, end, load, name in cases:
        key = (mode, round(supply, 2), end)
        if key not in points:
            raise spice.SimulationError(f"dc_{mode}.txt: no point at {supply} V and {end} load")
        drawn, vout, x, sense = points[key]
        table = tables[name]
        frequency = [value.real for value in waves.column(table, "frequency", name)]
        if not (frequency[0] < 1e-11 and abs(frequency[-1] - 1) < 1e-6):
            raise spice.SimulationError(f"{name}: frequencies {frequency}, want 1 pHz and 1 Hz")
        difference = [p - n for p, n in zip(waves.column(table, "v(vref_ss)", name),
                                            waves.column(table, "v(inn_pin)", name))]
        gain = waves.column(table, "v(x)", name)[0] / difference[0]
        current = -waves.column(table, "i(vxs)", name)[-1] / difference[-1]
        check_sign(gain, f"{name}")
        curve = curves.setdefault(f"first_stage_{mode}", {"vin_v": [], "load_a": [], "x_v": [], "vout_v": [],
                                                            "a1": [], "gm1_s": [], "sense_a": []})
        curve["vin_v"].append(supply)
        curve["load_a"].append(drawn)
        curve["x_v"].append(x)
        curve["vout_v"].append(vout)
        curve["a1"].append(abs(gain))
        curve["gm1_s"].append(abs(current))
        curve["sense_a"].append(sense)
        if supply == session.vdd:
            values[f"a1_{mode}_{end}"] = (abs(gain), "1")
            values[f"gm1_{mode}_{end}"] = (abs(current), "S")
    return values, curves


def output_range(session, sense):
    """The first stage's DC transfer X(V(INP) - V(INN)) in each mode at both load ends' tail, loop open.

    The fast gate is recorded beside X, which gives the follower's and the
    gate floor's static map from X to the gate.

    INN comes from a source swept about INP, and VOUT is held at 1.2 V. The
    sense device would feed the held output's whole current into the tail, so
    it drains to VSS and the tail gets each load end's sense current instead.
    The usable range of X is read on the heavy-load curve. The sweep takes
    2 mV steps because under ngspice's hsa compatibility mode every point of
    this open-loop sweep starts with gmin stepping, and 0.2 mV steps took two
    minutes.
    """
    extra = [
        f"VINN inn_pin 0 {VREF}",
        "VSENSE sense_pass 0 0",
        "ISENSE vin sense 0",
        f"VHOLD vout 0 {TARGET}",
    ]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for mode in MODES:
        level = 1 if mode == "fast" else 0
        for end in ENDS:
            control += [f"alter @emode[gain] = {level}", f"alter @isense[dc] = {sense[mode][end]}",
                        f"dc VINN {VREF - 0.04} {VREF + 0.04} 0.002",
                        f"wrdata range_{mode}_{end}.txt v(x) v(vref_ss) v(gf)"]
            outputs.append(f"range_{mode}_{end}.txt")
    body = testbench(session, "\n".join(extra)) + ".control\n" + "\n".join(control) + "\n.endc\n"
    tables = session.run("output_range", body, outputs)

    values, curves = {}, {}
    for mode in MODES:
        for end in ENDS:
            name = f"range_{mode}_{end}.txt"
            inn = waves.column(tables[name], "v-sweep", name)
            x = waves.column(tables[name], "v(x)", name)
            difference = [p - n for p, n in zip(waves.column(tables[name], "v(vref_ss)", name), inn)]
            curves[f"transfer_{mode}_{end}"] = {"vd_v": difference, "x_v": x,
                                                "gate_v": waves.column(tables[name], "v(gf)", name)}
            if end == "heavy":
                low, high = usable_range(inn, x, name)
                values[f"x_low_{mode}"] = (low, "V")
                values[f"x_high_{mode}"] = (high, "V")
    return values, curves


def usable_range(inputs, outputs, what="sweep"):
    """Lowest and highest output at which the gain d(output)/d(input) is USABLE_GAIN of its peak or more."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise spice.SimulationError(f"{what}: need at least three points of equal count")
    gains = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(inputs, inputs[1:], outputs, outputs[1:])]
    middles = [(y0 + y1) / 2 for y0, y1 in zip(outputs, outputs[1:])]
    peak = max(gains)
    if peak <= 0:
        raise spice.SimulationError(f"{what}: the output never rises with the input")
    usable = [k for k, gain in enumerate(gains) if gain >= USABLE_GAIN * peak]
    if usable[0] == 0 or usable[-1] == len(gains) - 1:
        raise spice.SimulationError(f"{what}: the sweep does not reach both ends of the output range")
    return min(middles[k] for k in usable), max(middles[k] for k in usable)


# Divider and output capacitor

def passives(session):
    netlist = session.netlist.read_text()
    if "divider" not in subcircuit_ports(netlist):
        raise spice.SimulationError(f"{session.netlist}: no divider")
    body = f"""VD vd 0 {TARGET}
Xdiv vd fb 0 divider
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VD {TARGET - 0.1} {TARGET + 0.1} 0.1
wrdata divider.txt v(vd) v(fb) i(vd)
.endc
"""
    table = session.run("passives", body, ["divider.txt"])["divider.txt"]
    vd = waves.column(table, "v(vd)")
    index = min(range(len(vd)), key=lambda k: abs(vd[k] - TARGET))
    beta = waves.column(table, "v(fb)")[index] / vd[index]
    resistance = vd[index] / abs(waves.column(table, "i(vd)")[index])
    capacitance = session.capacitance("output_cap", spice.instance_line(spice.top_level(), "XCOUT"))
    return {"beta": (beta, "1"), "divider_resistance": (resistance, "Ohm"),
            "output_capacitance": (capacitance, "F")}


# Block currents

def block_currents(session):
    """Each block's idle current at both load ends of each mode, and the power-down leakage.

    Every point is a 10 us transient from its operating point, and the current
    is the mean over its last 2 us. A point whose mean still moves between the
    two last 2 us windows counts as unsettled, which also catches an operating
    point that failed and was replaced by a short transient one.
    """
    extra = [
        "VPAIR inn_pin fb 0",
        "VSENSE sense_pass sense 0",
        "ILOAD vout load 100u",
        "VLOAD load 0 0",
        "VHOLD hold 0 0",
        "RHOLD hold vout 1e12",
    ]
    vectors = "i(vsup) i(vcore) i(vpass) i(vsoft) i(vpout) i(vdiv) i(vload) v(vout)"
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    points = []
    for mode, loads in MODES.items():
        level = 1 if mode == "fast" else 0
        for end, load in zip(ENDS, loads):
            control += [f"alter @emode[gain] = {level}", f"alter @iload[dc] = {load}", "tran 20n 10u",
                        f"wrdata idle_{mode}_{end}.txt {vectors}"]
            outputs.append(f"idle_{mode}_{end}.txt")
            points.append((mode, end, load))
    control += ["alter @een[gain] = 0", "alter @iload[dc] = 0", "alter @rhold[resistance] = 10"]
    for held in (0.0, TARGET):
        control += [f"alter @vhold[dc] = {held}", "tran 20n 10u", f"wrdata powerdown_{held:.1f}.txt {vectors}"]
        outputs.append(f"powerdown_{held:.1f}.txt")
    body = testbench(session, "\n".join(extra)) + ".control\n" + "\n".join(control) + "\n.endc\n"
    tables = session.run("block_currents", body, outputs)

    def settled(name, vector):
        table = tables[name]
        time = waves.column(table, "time", name)
        values = waves.column(table, vector, name)
        late = waves.mean(time, values, 8e-6, 10e-6)
        early = waves.mean(time, values, 6e-6, 8e-6)
        if abs(late - early) > 0.01 * abs(late) + 1e-9:
            raise spice.SimulationError(f"{name}: {vector} is still moving ({early:.4g} then {late:.4g})")
        return late

    curves = {}
    for mode, end, load in points:
        name = f"idle_{mode}_{end}.txt"
        vout = settled(name, "v(vout)")
        if abs(vout - TARGET) > 0.05 * TARGET:
            raise spice.SimulationError(f"{name}: VOUT is {vout:.3f} V, out of regulation")
        supply = -settled(name, "i(vsup)")
        core = settled(name, "i(vcore)")
        soft_start = settled(name, "i(vsoft)")
        divider = settled(name, "i(vdiv)")
        pass_stage = settled(name, "i(vpass)") - settled(name, "i(vpout)")
        drawn = settled(name, "i(vload)")
        total = core + soft_start + divider + pass_stage
        if abs(supply - drawn - total) > 0.02 * total + 2e-9:
            raise spice.SimulationError(f"{name}: blocks draw {total:.4g} A but the supply gives "
                                        f"{supply - drawn:.4g} A beyond the load")
        curve = curves.setdefault(f"quiescent_{mode}", {"load_a": [], "core_a": [], "pass_stage_a": [],
                                                         "divider_a": [], "soft_start_a": []})
        curve["load_a"].append(drawn)
        curve["core_a"].append(core)
        curve["pass_stage_a"].append(pass_stage)
        curve["divider_a"].append(divider)
        curve["soft_start_a"].append(soft_start)

    leakage = []
    for held in (0.0, TARGET):
        name = f"powerdown_{held:.1f}.txt"
        vout = settled(name, "v(vout)")
        if abs(vout - held) > 0.01:
            raise spice.SimulationError(f"{name}: VOUT is not held at {held} V")
        leakage.append(abs(settled(name, "i(vsup)")))
    values = {"powerdown_leakage": (max(leakage), "A")}
    for mode in MODES:
        curve = curves[f"quiescent_{mode}"]
        sense = dict(zip(ENDS, curve["pass_stage_a"]))
        values[f"sense_{mode}_heavy"] = (sense["heavy"], "A")
    return values, curves


# Offset

def finger_geometry(netlist_text, kind, gate, channel, away=None):
    """(count, w, l) of the devices of one kind with the given gate and a channel terminal on X.

    away, if given, is a net that the other channel terminal must not be on.
    """
    count, sizes = 0, set()
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] != f"sky130_fd_pr__{kind}_01v8":
            continue
        drain, gate_net, source = fields[1:4]
        if "X" not in (drain, source) or (gate is not None and gate_net != gate):
            continue
        if away is not None and (source if drain == "X" else drain) == away:
            continue
        options = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        count += int(float(options.get("m", "1")))
        sizes.add((float(options["w"]), float(options["l"])))
    if count == 0 or len(sizes) != 1:
        raise spice.SimulationError(f"{channel}: found {count} devices in {len(sizes)} sizes, want one size")
    width, length = sizes.pop()
    return count, width, length


def offset(session):
    """Input-referred offset sigma of the pair and of the mirror load, from the kit's mismatch models.

    Each sample is one finger of the pair's or the mirror's size, diode-connected
    at its share of half the tail current, so the spread of V_GS holds its
    threshold and current-factor mismatch together. A side of n fingers, each
    with its own draw as in the drawn core, has sigma/sqrt(n) (Pelgrom). The
    pair's offset is sqrt(2) sigma(V_SG,p); the mirror's is
    sqrt(2) sigma(V_GS,n) gm_n / gm_p, with each side's gm read from a 1 %
    step of the current.
    """
    netlist = session.netlist.read_text()
    pair = finger_geometry(netlist, "pfet", "INP", "pair")
    # the slew assist also sinks from X, but straight to VSS, where the mirror has its source switch
    mirror = finger_geometry(netlist, "nfet", None, "mirror", away="VSS")
    lines = [".param MC_MM_SWITCH=1", f"VDD vdd 0 {session.vdd}", "VCTL ctl 0 0"]
    for sample in range(SAMPLES):
        count, width, length = pair
        lines += [f"XP{sample} p{sample} p{sample} vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length}",
                  f"GP{sample} p{sample} 0 ctl 0 {1 / count}"]
        count, width, length = mirror
        lines += [f"XN{sample} n{sample} n{sample} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
                  f"GN{sample} vdd n{sample} ctl 0 {1 / count}"]
    probes = " ".join(f"v(p{sample}) v(n{sample})" for sample in range(SAMPLES))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for mode, current in HALF_TAIL.items():
        control += [f"dc VCTL {current} {current * 1.01} {current * 0.01}", f"wrdata offset_{mode}.txt {probes}"]
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    tables = session.run("offset", body, [f"offset_{mode}.txt" for mode in HALF_TAIL])

    values = {}
    for mode in HALF_TAIL:
        name = f"offset_{mode}.txt"
        table = tables[name]
        currents = waves.column(table, "v-sweep", name)
        pfet = [waves.column(table, f"v(p{sample})", name) for sample in range(SAMPLES)]
        nfet = [waves.column(table, f"v(n{sample})", name) for sample in range(SAMPLES)]

        # per side: gm of all its fingers, sigma of one finger over sqrt(fingers)
        step = currents[1] - currents[0]
        gm_p = step / statistics.mean(drain[0] - drain[1] for drain in pfet)
        gm_n = step / statistics.mean(drain[1] - drain[0] for drain in nfet)
        sigma_p = statistics.stdev(drain[0] for drain in pfet) / math.sqrt(pair[0])
        sigma_n = statistics.stdev(drain[0] for drain in nfet) / math.sqrt(mirror[0])
        if not (sigma_p > 0 and sigma_n > 0):
            raise spice.SimulationError(f"{name}: no mismatch spread, so MC_MM_SWITCH=1 did not take effect")
        if not (gm_p > 0 and gm_n > 0):
            raise spice.SimulationError(f"{name}: V_GS does not rise with the current")
        values[f"offset_pair_sigma_{mode}"] = (math.sqrt(2) * sigma_p, "V")
        values[f"offset_mirror_sigma_{mode}"] = (math.sqrt(2) * sigma_n * gm_n / gm_p, "V")
    return values


def run(session):
    values, curves = {}, {}
    found, first = first_stage(session)
    values.update(found)
    curves.update(first)
    found, idle = block_currents(session)
    values.update(found)
    curves.update(idle)
    values.update(passives(session))
    values.update(offset(session))
    sense = {mode: dict(zip(ENDS, curves[f"quiescent_{mode}"]["pass_stage_a"])) for mode in MODES}
    found, transfer = output_range(session, sense)
    values.update(found)
    curves.update(transfer)
    return {"values": values, "curves": curves}


def figures(parameters, session):
    startup = getattr(model, "startup_trajectory", None)
    if startup is None:
        raise model.ModelError("the model has no startup_trajectory, so the wake profile has no start-up time")
    return model_figures(parameters, startup(parameters).settle_s)


def model_figures(parameters, startup_s):
    """The accuracy and wake figures, with the start-up time given."""
    found = []
    static = {mode: model.static_error(parameters, mode) for mode in MODES}
    for mode, error in static.items():
        found.append((f"{mode}_offset_3sigma_pct", error.offset_3sigma_pct))
    for mode, error in static.items():
        found.append((f"{mode}_line_error_pct", error.line_pct))
        found.append((f"{mode}_load_error_pct", error.load_pct))
    for mode, error in static.items():
        found.append((f"{mode}_static_error_pct", error.total_pct))
    found.append(("powerdown_leakage_ua", parameters.value("powerdown_leakage", "A") * 1e6))
    profile = model.WakeProfile.from_rate(WAKE_RATE_HZ, WAKE_DUTY, RX_S, RX_LOAD_A, RETENTION_LOAD_A)
    found.append(("wake_average_ua", model.wake_average_current(parameters, profile, startup_s) * 1e6))
    return found
