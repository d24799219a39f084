"""Output noise block runs: the regulator's .noise in each mode, and a check that the poly resistors make noise."""

import math
import re

from pandrop import model, spice, waves

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# mode: MODE level as a share of vdd, load current
MODES = {"fast": (1, 5e-3), "retention": (0, 200e-6)}
SWEEP = "dec 20 10 100meg"

BLOCKS = {"xcore": "core", "xpass": "pass_stage", "xdiv": "divider", "xss": "soft_start"}

# A device under this share of the output noise power at every frequency
# goes into the column "other", which keeps the parameter file small and the
# total power whole.
LUMP_SHARE = 1e-3

RESISTOR_TOLERANCE = 0.03

SOLVER = "Using SPARSE 1.3 as Direct Linear Solver"

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""


def regulator_deck(mode, output):
    level, load = MODES[mode]
    return f"""
* supply, bias, reference and pins with the impedances of the psrr testbench
VSUP vsup 0 DC {{vdd}} AC 1
RSUP vsup vin 0.2
VBS vbs 0 {{vdd}}
IB vbs ibias 10u
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k
VENS ens 0 {{vdd}}
REN ens en 1k
VMODES modes 0 {{{level}*vdd}}
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* The load is an ideal current sink, which has no noise of its own, so the
* output noise is the regulator's and its sources'.
ILOAD vout 0 {load:g}

* ngspice refuses .noise with KLU
.options sparse

{CONTROL_HEAD}
* a summary count of 1 keeps each device's density as a vector of noise1
noise v(vout) VSUP {SWEEP} 1
setplot noise1
wrdata {output} all
.endc
"""


def resistor_deck(output):
    return f"""
* one unit of the divider with its body at VSS
XR n 0 0 sky130_fd_pr__res_high_po w=0.69 l=62.6
IT 0 n DC 1u AC 1

.options sparse

{CONTROL_HEAD}
dc IT 0.5u 1u 0.5u
wrdata {output}_dc.txt v(n)
noise v(n) IT dec 10 1k 100k
setplot noise1
wrdata {output}.txt onoise_spectrum
.endc
"""


def check_solver(session, name):
    """The run's log must show that ngspice solved with Sparse and never with KLU."""
    log = (session.folder / f"{name}.log").read_text()
    if SOLVER not in log or "Using KLU" in log:
        raise spice.SimulationError(f"{name}: ngspice did not run with Sparse 1.3 (see {name}.log)")


def check_density(name, values):
    bad = [value for value in values if math.isnan(value) or value < 0]
    if bad:
        raise spice.SimulationError(f"{name}: noise density {bad[0]} (negative or NaN)")


def device_key(vector):
    """Block and instance of one noise vector's device, as 'block/instance'.

    ngspice names a BSIM4 device's total onoise.m.xdut.xloop.xcore.x1.m<model>
    and a resistor's onoise_r.xdut.xloop.xdiv.xru1.rbody. Elements outside
    the regulator belong to the testbench.
    """
    path = re.sub(r"^onoise[._]", "", vector).split(".")
    if path[1:3] != ["xdut", "xloop"]:
        return f"bench/{path[-1]}"
    if len(path) < 5:
        return f"top/{path[3]}"
    return f"{BLOCKS.get(path[3], path[3])}/{path[4]}"


def device_totals(table):
    """The per-device total vectors: those that have generator vectors below them."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {re.sub(r"[._][^._]+$", "", name) for name in names}
    return [name for name in names if name in parents]


def block_instances(netlist):
    """Each block's kit instances as 'block/instance': (nets, model, sizes)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    block = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            block = words[1].lower() if words[1].lower() in BLOCKS.values() else None
        elif head == ".ends":
            block = None
        elif block and head.startswith("x"):
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            sizes = tuple(sorted(word.lower() for word in words[end:]
                                 if word.split("=")[0].lower() not in ("ad", "as", "pd", "ps")))
            found[f"{block}/{head}"] = ([net.lower() for net in words[1:end - 1]], words[end - 1].lower(), sizes)
    return found


def parallel_groups(netlist):
    """Each instance's parallel group, named by its first member, and each group's description.

    The extracted core is flat, so one transistor of the schematic is many
    fingers on the same nets. Drain and source swap between fingers, and so
    may a resistor's two ends.
    """
    members = {}
    for name, (nets, kind, sizes) in block_instances(netlist).items():
        if "fet" in kind and len(nets) == 4:
            shape = (frozenset(nets[0:3:2]), nets[1], nets[3])
        elif "res" in kind and len(nets) == 3:
            shape = (frozenset(nets[:2]), nets[2])
        else:
            shape = name
        members.setdefault((name.split("/")[0], kind, shape, sizes), []).append(name)

    group = {}
    described = {}
    for (_, kind, shape, _), names in members.items():
        names.sort(key=lambda name: (len(name), name))
        for name in names:
            group[name] = names[0]
        text = kind.removeprefix("sky130_fd_pr__")
        if "fet" in kind and isinstance(shape, tuple):
            text += f", gate {shape[1]}"
        described[names[0]] = f"{len(names)} x {text}" if len(names) > 1 else text
    return group, described


def contributions(name, table, group):
    """Noise power at VOUT by device, summed over a kit instance's elements and a transistor's fingers."""
    totals = device_totals(table)
    if not totals:
        raise spice.SimulationError(f"{name}: no per-device noise vectors")
    powers = {}
    for vector in totals:
        check_density(f"{name} {vector}", table[vector])
        key = device_key(vector)
        key = group.get(key, key)
        squares = [value * value for value in table[vector]]
        powers[key] = [a + b for a, b in zip(powers.get(key, [0.0] * len(squares)), squares)]

    # the devices are uncorrelated, so their powers add up to the output's
    output = [value * value for value in table["onoise_spectrum"]]
    for index, total in enumerate(output):
        summed = sum(power[index] for power in powers.values())
        if abs(summed - total) > 1e-3 * total:
            raise spice.SimulationError(f"{name}: device noise adds up to {summed:.4g} V^2/Hz "
                                        f"against {total:.4g} V^2/Hz at sample {index}")
    return powers, output


def regulator_curves(session, mode, group):
    name = f"noise_{mode}"
    output = f"{name}.txt"
    table = session.run(name, regulator_deck(mode, output), [output])[output]
    check_solver(session, name)

    # wrdata all writes the scale twice, and waves.read joins the pair into one complex column
    scale = waves.column(table, "frequency", output)
    if any(not isinstance(value, complex) or value.real != value.imag for value in scale):
        raise spice.SimulationError(f"{name}: frequency column is not the doubled scale")
    frequency = [value.real for value in scale]

    density = waves.column(table, "onoise_spectrum", output)
    check_density(name, density)
    powers, total = contributions(name, table, group)

    devices = {"frequency_hz": frequency}
    other = [0.0] * len(frequency)
    for key, power in sorted(powers.items()):
        if all(p <= LUMP_SHARE * t for p, t in zip(power, total)):
            other = [a + b for a, b in zip(other, power)]
        else:
            devices[key] = [math.sqrt(p) for p in power]
    devices["other"] = [math.sqrt(p) for p in other]
    return {
        name: {"frequency_hz": frequency, "density_v_rthz": list(density)},
        f"{name}_devices": devices,
    }


def check_resistor(session):
    """One res_high_po unit must give sqrt(4kTR) at the corner's temperature."""
    name = "noise_resistor"
    found = session.run(name, resistor_deck(name), [f"{name}.txt", f"{name}_dc.txt"])
    check_solver(session, name)

    sweep = found[f"{name}_dc.txt"]
    current = waves.column(sweep, "i-sweep", f"{name}_dc.txt")
    voltage = waves.column(sweep, "v(n)", f"{name}_dc.txt")
    resistance = (voltage[-1] - voltage[0]) / (current[-1] - current[0])
    if not 10e3 < resistance < 100e3:
        raise spice.SimulationError(f"{name}: unit resistance {resistance:g} Ohm is not a 30 kOhm unit")

    expected = math.sqrt(4 * BOLTZMANN * (session.temp + KELVIN) * resistance)
    density = waves.column(found[f"{name}.txt"], "onoise_spectrum", f"{name}.txt")
    check_density(name, density)
    worst = max(abs(value / expected - 1) for value in density)
    if worst > RESISTOR_TOLERANCE:
        raise spice.SimulationError(f"{name}: res_high_po density is {worst:.1%} off sqrt(4kTR) = "
                                    f"{expected:.4g} V/sqrt(Hz) at {resistance:.4g} Ohm")
    return resistance, expected


def run(session):
    resistance, expected = check_resistor(session)
    group, _ = parallel_groups(session.netlist.read_text())
    curves = {}
    for mode in MODES:
        curves.update(regulator_curves(session, mode, group))
    return {
        "values": {
            "noise_resistor_ohm": (resistance, "Ohm"),
            "noise_resistor_v_rthz": (expected, "V/sqrt(Hz)"),
        },
        "curves": curves,
    }


def figures(parameters, session):
    _, described = parallel_groups(session.netlist.read_text())
    found = []
    for mode in MODES:
        rms = model.output_noise_rms(parameters, mode)
        ranking = model.noise_contributors(parameters, mode)
        for device, share in ranking[:3]:
            about = f" ({described[device]})" if device in described else ""
            print(f"# noise_{mode} contributor {device}{about} {share:.1%}")
        blocks = ", ".join(f"{block} {share:.1%}" for block, share in model.noise_block_shares(ranking))
        print(f"# noise_{mode} by block {blocks}")
        found.append((f"noise_{mode}_uv_rms", rms * 1e6))
    return found
