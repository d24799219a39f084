"""Datasheet plots: the wake cycle and the loop gain at tt, with the core extracted.

Writes doc/wake_tt.png and doc/loop_tt.png from fresh `signoff sim` runs of the
wake and stability testbenches. The PNG files are generated; do not edit them.
"""

import math
import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pandrop import waves  # noqa: E402

SIM = ROOT / "build" / "signoff"


def simulate(bench):
    command = ["signoff", "sim", "signoff/pandrop.toml", bench, "--corner", "tt", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return SIM / f"pandrop.sim.{bench}" / "spec" / bench / "tt"


def wake_plot():
    folder = simulate("wake")
    table = waves.read(folder / "wake.txt")
    time = [value * 1e6 for value in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 4.2), sharex=True)
    top.plot(time, table["v(vout)"], color="tab:blue")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(-0.05, 1.5)
    top.grid(alpha=0.3)
    bottom.plot(time, [-value * 1e3 for value in table["i(VSUP)"]], color="tab:red")
    bottom.set_ylabel("I(VIN) (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Wake cycle, tt, core extracted (signoff sim signoff/pandrop.toml wake --corner tt)", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake_tt.png", dpi=80)


def loop_plot():
    os.environ["SIGNOFF_DIR"] = str(simulate("stability"))
    import stability_post

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7.5, 4.6), sharex=True)
    for case in stability_post.cases():
        if not case["in_range"]:
            continue
        name = case["name"]
        freq, ratio, _, _, _ = stability_post.case_loop(case["index"])
        gain.semilogx(freq, [20 * math.log10(abs(value)) for value in ratio], label=name)
        unwrapped, last = [], 0.0
        for value in ratio:
            angle = math.degrees(math.atan2(value.imag, value.real))
            while angle - last > 180:
                angle -= 360
            while angle - last < -180:
                angle += 360
            unwrapped.append(angle)
            last = angle
        phase.semilogx(freq, unwrapped, label=name)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    gain.set_title("Return ratio at the active pass gate, tt, core extracted (stability bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_tt.png", dpi=80)


if __name__ == "__main__":
    wake_plot()
    loop_plot()
