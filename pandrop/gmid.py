"""gm/ID tables of the SKY130 core transistors, swept in ngspice."""

import argparse
import concurrent.futures
import functools
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from pandrop import kit

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0)
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("vgs", "id_w", "gm_id", "gm_gds", "cgg_w", "vth")
UNITS = {
    "vgs": "V", "id_w": "A/um", "gm_id": "1/V", "gm_gds": "V/V",
    "cgg_w": "F/um", "vth": "V",
}
OP_NAMES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")

DEFAULT_DIR = kit.ROOT / "build" / "gmid"
WIDTH = 5.0
VDS = 0.6
STEP = 0.01

ERROR_LINE = re.compile(r"^\s*(fatal )?error\b|simulation interrupted|aborted", re.IGNORECASE)


class TableError(RuntimeError):
    pass


def table_name(device, length, corner):
    return f"{device}_l{length:g}_{corner}.csv"


def sweep_points(vdd):
    return int(round(vdd / STEP)) + 1


def polarity(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return 1.0 if device.startswith("n") else -1.0


def probe(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def deck(header, device, vdd, data_file, lengths=LENGTHS, vds=VDS, width=WIDTH):
    """One DC sweep deck with an instance per length, all on the same gate and drain."""
    sign = polarity(device)
    stop = sign * (sweep_points(vdd) - 1) * STEP
    lines = [f"* gm/ID sweep {device}", header.rstrip("\n")]

    # devices
    diffusion = f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * width + 0.58:g} ps={2 * width + 0.58:g}"
    for index, length in enumerate(lengths, start=1):
        lines.append(f"XM{index} d g 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} {diffusion}")
    lines.append(f"Vd d 0 {sign * vds:g}")
    lines.append("Vg g 0 0")

    # sweep and dump
    vectors = " ".join(
        f"{probe(index, device)}[{name}]"
        for index in range(1, len(lengths) + 1)
        for name in OP_NAMES
    )
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc Vg 0 {stop:.6g} {sign * STEP:g}",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(text, device, vdd, lengths=LENGTHS, width=WIDTH):
    """Turn wrdata output into one table (dict of columns) per length."""
    sign = polarity(device)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise TableError("sweep output is empty")
    names, body = rows[0], rows[1:]
    expected = ["v-sweep"] + [
        f"{probe(index, device)}[{name}]"
        for index in range(1, len(lengths) + 1)
        for name in OP_NAMES
    ]
    if [name.lower() for name in names] != [name.lower() for name in expected]:
        raise TableError(f"sweep output header does not match the deck: {' '.join(names[:4])} ...")
    try:
        data = np.array([[float(value) for value in row] for row in body])
    except ValueError as error:
        raise TableError(f"unparsed sweep line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise TableError(f"sweep output has ragged rows, expected {len(expected)} columns")

    count = sweep_points(vdd)
    if data.shape[0] != count:
        raise TableError(f"sweep output has {data.shape[0]} points, expected {count}")
    grid = sign * STEP * np.arange(count)
    if np.max(np.abs(data[:, 0] - grid)) > 1e-6:
        raise TableError("sweep points are not on the expected V_GS grid")
    if not np.all(np.isfinite(data)):
        raise TableError("sweep output contains NaN or inf")

    tables = {}
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(lengths):
        block = data[:, 1 + index * len(OP_NAMES): 1 + (index + 1) * len(OP_NAMES)]
        op = dict(zip(OP_NAMES, block.T))
        drain = np.abs(op["id"])
        gm = np.abs(op["gm"])
        gds = np.abs(op["gds"])

        # BSIM4 cgg is the intrinsic part only, so the overlap terms are added
        gate = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
        if np.any(drain <= 0) or np.any(gds <= 0) or np.any(gate <= 0):
            raise TableError(f"{device} L={length:g}: zero or negative current, gds or cgg in the sweep")
        table = {
            "vgs": vgs,
            "id_w": drain / width,
            "gm_id": gm / drain,
            "gm_gds": gm / gds,
            "cgg_w": gate / width,
            "vth": np.abs(op["vth"]),
        }
        check(table, f"{device} L={length:g}")
        tables[length] = table
    return tables


def check(table, label, rows=None):
    for name in COLUMNS:
        if name not in table:
            raise TableError(f"{label}: column {name} missing")
        if not np.all(np.isfinite(table[name])):
            raise TableError(f"{label}: column {name} has NaN or inf")
    if rows is not None and len(table["vgs"]) != rows:
        raise TableError(f"{label}: {len(table['vgs'])} rows, expected {rows}")
    if np.any(np.diff(table["vgs"]) <= 0):
        raise TableError(f"{label}: V_GS is not increasing")


def write_table(path, table):
    data = np.column_stack([table[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6e")


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"gm/ID table missing: {path} (run make gmid)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip().split(",") != list(COLUMNS):
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(values)} fields, expected {len(COLUMNS)}")
        rows.append(values)
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    check(table, str(path))
    return table


@functools.lru_cache(maxsize=256)
def _cached(path, stamp):
    return read_table(path)


def load(device, corner, length, directory=None):
    polarity(device)
    path = pathlib.Path(directory or DEFAULT_DIR) / table_name(device, length, corner)
    if not path.is_file():
        raise TableError(f"gm/ID table missing: {path} (run make gmid)")
    return _cached(str(path), path.stat().st_mtime_ns)


def lookup(device, corner, length, column, *, gm_id=None, id_w=None, directory=None):
    """A table column interpolated at one gm/ID or at one I_D/W."""
    if column not in COLUMNS:
        raise ValueError(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if (gm_id is None) == (id_w is None):
        raise ValueError("give exactly one of gm_id and id_w")
    table = load(device, corner, length, directory)
    values = np.log(table["id_w"]) if column == "id_w" else table[column]
    where = f"{device} {corner} L={length:g}"

    if gm_id is not None:
        # The pfet gm/ID dips and recovers in moderate inversion, so one gm/ID can
        # have up to three V_GS. We take the highest V_GS, the smallest device.
        curve = table["gm_id"]
        low, high = curve[:-1], curve[1:]
        inside = np.nonzero((np.minimum(low, high) <= gm_id) & (gm_id <= np.maximum(low, high)))[0]
        if not np.isfinite(gm_id) or len(inside) == 0:
            raise ValueError(f"gm/ID {gm_id:g} is outside the {where} table ({curve.min():.3g} to {curve.max():.3g})")
        i = inside[-1]
        fraction = 0.0 if high[i] == low[i] else (gm_id - low[i]) / (high[i] - low[i])
        result = float(values[i] + fraction * (values[i + 1] - values[i]))
    else:
        axis = np.log(table["id_w"])
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"{where}: I_D/W is not increasing with V_GS")
        target = np.log(id_w) if np.isfinite(id_w) and id_w > 0 else np.nan
        if not axis[0] <= target <= axis[-1]:
            raise ValueError(f"I_D/W {id_w:g} A/um is outside the {where} table")
        result = float(np.interp(target, axis, values))
    return float(np.exp(result)) if column == "id_w" else result


def threshold(device, corner, length, directory=None):
    """Two readings of the threshold: BSIM4 vth at V_GS = vth, and V_GS at I_D = 100 nA * W/L."""
    table = load(device, corner, length, directory)
    model = float(np.interp(0.0, table["vgs"] - table["vth"], table["vth"]))
    constant_current = lookup(device, corner, length, "vgs", id_w=1e-7 / length, directory=directory)
    return model, constant_current


# sweeps

def run_one(out, work, device, corner, vds, width):
    vdd = float(kit.corners()[corner]["vdd"])
    stem = f"{device}_{corner}"
    data_file = work / f"{stem}.dat"
    deck_file = work / f"{stem}.sp"
    log_file = work / f"{stem}.log"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(deck(kit.header(corner), device, vdd, data_file.name, vds=vds, width=width))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_file, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_file.name], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env,
        )
    errors = [line for line in log_file.read_text().splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise TableError(f"ngspice failed on {deck_file}: {detail} (see {log_file})")
    if not data_file.is_file():
        raise TableError(f"ngspice wrote no data for {deck_file} (see {log_file})")

    tables = parse_sweep(data_file.read_text(), device, vdd, width=width)
    for length, table in tables.items():
        write_table(out / table_name(device, length, corner), table)
    return stem


def verify(out):
    for corner in CORNERS:
        rows = sweep_points(float(kit.corners()[corner]["vdd"]))
        for device in DEVICES:
            for length in LENGTHS:
                path = out / table_name(device, length, corner)
                check(read_table(path), str(path), rows=rows)


def report(out):
    def cell(function):
        try:
            return function()
        except ValueError:
            return None

    def show(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"

    print("|V_th| in V, BSIM4 vth / V_GS at I_D = 100 nA * W/L")
    for device in DEVICES:
        for corner in CORNERS:
            cells = []
            for length in LENGTHS:
                model, current = threshold(device, corner, length, out)
                cells.append(f"{length:g}: {model:.3f}/{current:.3f}")
            print(f"  {device} {corner:8s} " + "  ".join(cells))
    print("gm/ID in 1/V at I_D/W = 1 uA/um / 10 uA/um")
    for device in DEVICES:
        for corner in CORNERS:
            cells = []
            for length in LENGTHS:
                low = cell(lambda: lookup(device, corner, length, "gm_id", id_w=1e-6, directory=out))
                high = cell(lambda: lookup(device, corner, length, "gm_id", id_w=1e-5, directory=out))
                cells.append(f"{length:g}: {show(low, 1)}/{show(high, 1)}")
            print(f"  {device} {corner:8s} " + "  ".join(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pandrop.gmid", description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=DEFAULT_DIR, help="table directory")
    parser.add_argument("--vds", type=float, default=VDS, help="|V_DS| in V (default %(default)s)")
    parser.add_argument("--width", type=float, default=WIDTH, help="device width in um (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default %(default)s)")
    parser.add_argument("--report", action="store_true", help="print thresholds and gm/ID from existing tables")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    if args.report:
        try:
            report(out)
        except (TableError, ValueError) as error:
            raise SystemExit(f"gmid: {error}")
        return

    if args.vds <= 0 or args.width <= 0 or args.jobs < 1:
        parser.error("--vds, --width and --jobs must be positive")
    work = out / "ngspice"
    work.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in CORNERS for device in DEVICES]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {
            pool.submit(run_one, out, work, device, corner, args.vds, args.width): (device, corner)
            for device, corner in jobs
        }
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            try:
                future.result()
                print(f"gmid: {device} {corner} done")
            except (TableError, kit.KitError, OSError) as error:
                failures.append(f"{device} {corner}: {error}")
    if failures:
        raise SystemExit("gmid: failed\n  " + "\n  ".join(failures))

    try:
        verify(out)
    except TableError as error:
        raise SystemExit(f"gmid: {error}")
    print(f"gmid: {len(jobs) * len(LENGTHS)} tables in {out}")


if __name__ == "__main__":
    sys.exit(main())
