"""ngspice runs of the regulator's blocks for a command testbench (the model's block runs)."""

import os
import pathlib
import re
import subprocess

from pandrop import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "pandrop.spice"

# ngspice prints these for a run that must not be trusted
FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*warning: can't find", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def top_level():
    """The top level's own subcircuits, without the includes of its blocks."""
    if not TOP.is_file():
        raise SimulationError(f"{TOP}: no top level")
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def instance_line(text, name):
    """The one netlist line of the instance called name."""
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise SimulationError(f"{len(lines)} instances named {name} in the netlist, want one")
    return lines[0]


class Session:
    """One corner's models and netlist, and a folder to run decks in."""

    def __init__(self, header, netlist, folder, vdd, temp, corner="tt"):
        self.corner = corner
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.vdd = float(vdd)
        self.temp = float(temp)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls):
        """The session that signoff hands a command testbench through its environment."""
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        env = os.environ
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env["SIGNOFF_CORNER"])

    @classmethod
    def at_corner(cls, corner, netlist, folder):
        """A session outside signoff: the kit's header for a locked corner and a given netlist."""
        from pandrop import kit

        table = kit.corners()[corner]
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(kit.header(corner))
        return cls(header, netlist, folder, table["vdd"], table["temp"], corner)

    def capacitance(self, name, line):
        """A MIM instance's capacitance from a 1 MHz AC run of its own line, plates to a source and VSS."""
        fields = line.split()
        if len(fields) < 4 or "cap_mim" not in fields[3]:
            raise SimulationError(f"{line!r}: not a MIM instance")
        fields[1:3] = ["plate", "0"]
        body = "\n".join([
            "VPLATE plate 0 dc 0 ac 1",
            " ".join(fields),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "ac lin 1 1meg 1meg",
            "let farad = -imag(i(VPLATE)) / (2 * pi * 1e6)",
            f"wrdata {name}.txt farad",
            ".endc",
        ])
        return self.run(name, body, [f"{name}.txt"])[f"{name}.txt"]["farad"][0]

    def run(self, name, body, outputs):
        """Run one deck and return its wrdata tables by file name.

        The body holds the testbench's elements and its .control block. Every
        file in outputs must be written, or the run counts as failed.
        """
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"Pandrop model block run: {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f"{top_level()}\n"
            f"{body}\n.end\n"
        )
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).splitlines()
               if any(pattern.search(line) for pattern in FAILURES)]
        if done.returncode != 0 or bad:
            reason = bad[0].strip() if bad else f"exit status {done.returncode}"
            raise SimulationError(f"{name}: {reason} (see {log})")
        return {output: waves.read(self.folder / output) for output in outputs}
