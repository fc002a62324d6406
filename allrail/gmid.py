import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "allrail.limits.toml"
TABLES = ROOT / "build" / "gmid"

KINDS = ("nmos", "pmos")
WIDTH_UM = 10.0
FINGERS = 1
VDS = 0.8
VGS_START = 0.2
VGS_STEP = 0.01
LENGTHS_UM = {
    "nmos": (0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8),
    "pmos": (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6),
}
PARAMETERS = ("ids", "gm", "gds", "cgg", "vth")
COLUMNS = ("vgs_V", "id_w_A_per_m", "gm_id_per_V", "gds_id_per_V", "cgg_w_F_per_m", "vth_V")
KEYS = ("vgs", "id_w", "gm_id", "gds_id", "cgg_w", "vth")

PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 120
GM_CHECK_TOLERANCE = 0.01

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|\babort|singular matrix|timestep too small|no convergence|"
    r"not available|can't find|cannot find|could not|unknown (?:parameter|model|subckt)",
    re.IGNORECASE,
)


class TableError(Exception):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    kit = data["kit"]
    result = []
    for entry in data["corner"]:
        result.append({
            "name": entry["name"],
            "kit": kit,
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "mos": f"mos_{entry['process']}",
            "res": f"res_{entry.get('res', 'typ')}",
            "cap": f"cap_{entry.get('cap', 'typ')}",
        })
    if not result:
        raise TableError(f"no [[corner]] entries in {limits}")
    return result


def length_label(length_um):
    return f"{float(length_um):g}"


def table_path(corner, kind, length_um, root=TABLES):
    return Path(root) / corner / f"{kind}_l{length_label(length_um)}.csv"


def failure_path(corner, kind, root=TABLES):
    return Path(root) / corner / f"{kind}.failed"


def model_dir(pdk_root, kit):
    return Path(pdk_root) / kit / "libs.tech" / "ngspice"


def vgs_points(vdd):
    count = int(round((vdd - VGS_START) / VGS_STEP)) + 1
    return VGS_START + VGS_STEP * np.arange(count)


def probe(index, kind, parameter):
    return f"@n.xl{index}.nsg13_hv_{kind}[{parameter}]"


def deck(corner, kind, pdk_root):
    models = model_dir(pdk_root, corner["kit"]) / "models"
    sign = 1 if kind == "nmos" else -1
    lengths = LENGTHS_UM[kind]
    vdd = corner["vdd"]
    lines = [
        f"gm/id sweep {corner['name']} {kind}",
        f".lib {models / 'cornerMOShv.lib'} {corner['mos']}",
        f".lib {models / 'cornerRES.lib'} {corner['res']}",
        f".lib {models / 'cornerCAP.lib'} {corner['cap']}",
        f".temp {corner['temp']:g}",
        ".option method=gear reltol=1e-4",
        f"vd d 0 {sign * VDS:g}",
        f"vg g 0 {sign * VGS_START:g}",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"xl{index} d g 0 0 sg13_hv_{kind} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")

    # half a step past the end so the last point is not lost to rounding
    stop = sign * (vdd + VGS_STEP / 2)
    vectors = " ".join(probe(index, kind, parameter)
                       for index in range(len(lengths)) for parameter in PARAMETERS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save {vectors}",
        f"dc vg {sign * VGS_START:g} {stop:.4f} {sign * VGS_STEP:g}",
        f"wrdata sweep.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, corner, kind):
    lengths = LENGTHS_UM[kind]
    expected = ["v-sweep"] + [probe(index, kind, parameter)
                              for index in range(len(lengths)) for parameter in PARAMETERS]
    text = Path(path).read_text().splitlines()
    if not text or text[0].split() != expected:
        raise TableError(f"unexpected columns in the sweep output: {text[:1]}")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise TableError(f"line {number} of the sweep output has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"line {number} of the sweep output is not numeric: {line!r}")
    data = np.array(rows)
    vgs = vgs_points(corner["vdd"])
    if data.shape[0] != vgs.size:
        raise TableError(f"{data.shape[0]} sweep points, {vgs.size} expected")
    if not np.all(np.isfinite(data)):
        raise TableError("the sweep output holds non-finite values")
    if np.max(np.abs(np.abs(data[:, 0]) - vgs)) > 1e-6:
        raise TableError("the sweep points are not the requested |VGS| grid")

    tables = {}
    width = WIDTH_UM * 1e-6
    for index, length in enumerate(lengths):
        block = data[:, 1 + index * len(PARAMETERS): 1 + (index + 1) * len(PARAMETERS)]
        ids, gm, gds, cgg, vth = (block[:, column] for column in range(len(PARAMETERS)))

        # pmos columns hold magnitudes
        ids, gm, gds, vth = np.abs(ids), np.abs(gm), np.abs(gds), np.abs(vth)
        if np.any(ids <= 0):
            raise TableError(f"L={length:g} um has a zero drain current")
        check_gm(vgs, ids, gm, length)
        tables[length] = np.column_stack([vgs, ids / width, gm / ids, gds / ids, cgg / width, vth])
    return tables


def check_gm(vgs, ids, gm, length):
    # the logarithmic slope of ID is exact for an exponential, so the
    # central difference also holds in weak inversion
    slope = np.gradient(np.log(ids), vgs)[1:-1]
    worst = float(np.max(np.abs(slope / (gm / ids)[1:-1] - 1)))
    if not worst <= GM_CHECK_TOLERANCE:
        raise TableError(f"L={length:g} um: device gm departs from dID/dVGS by {worst:.3%}")


def simulate(corner, kind, pdk_root):
    spiceinit = model_dir(pdk_root, corner["kit"]) / ".spiceinit"
    if not spiceinit.is_file():
        raise TableError(f"no .spiceinit at {spiceinit}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner['name']}_{kind}_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        (folder / "sweep.cir").write_text(deck(corner, kind, pdk_root))
        environment = dict(os.environ, PDK=corner["kit"], PDK_ROOT=str(pdk_root))
        try:
            result = subprocess.run([ngspice, "-b", "sweep.cir"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise TableError(f"ngspice timed out after {RUN_TIMEOUT_S} s")
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise TableError(f"ngspice exited with {result.returncode}\n{log}")
        errors = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
        if errors:
            raise TableError("ngspice reported:\n" + "\n".join(errors))
        if not (folder / "sweep.txt").is_file():
            raise TableError(f"ngspice wrote no sweep output\n{log}")
        return read_sweep(folder / "sweep.txt", corner, kind)


def write_table(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_suffix(".tmp")
    with open(staging, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{value:.9e}" for value in row])
    staging.replace(path)


def clear(out):
    for pattern in ("*/*.csv", "*/*.failed", "*/*.tmp", ".done"):
        for path in out.glob(pattern):
            path.unlink()


def build(out, limits=LIMITS, pdk_root=None):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    clear(out)
    jobs = [(corner, kind) for corner in corners(limits) for kind in KINDS]

    def run(job):
        corner, kind = job
        try:
            return job, simulate(corner, kind, pdk_root), None
        except Exception as error:
            return job, None, f"{type(error).__name__}: {error}"

    failures = 0
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for (corner, kind), tables, error in pool.map(run, jobs):
            name = corner["name"]
            if error is not None:
                failures += 1
                marker = failure_path(name, kind, out)
                marker.parent.mkdir(parents=True, exist_ok=True)
                marker.write_text(error + "\n")
                print(f"FAIL {name} {kind}: {error}", file=sys.stderr)
                continue
            for length, table in tables.items():
                write_table(table_path(name, kind, length, out), table)
            print(f"ok   {name} {kind}: {len(tables)} lengths, {len(next(iter(tables.values())))} points")
    return failures


def load(corner, kind, length_um, root=TABLES):
    if kind not in KINDS:
        raise TableError(f"unknown device kind {kind!r}")
    marker = failure_path(corner, kind, root)
    if marker.is_file():
        raise TableError(f"the {corner} {kind} sweep failed: {marker.read_text().strip()}")
    path = table_path(corner, kind, length_um, root)
    if not path.is_file():
        raise TableError(f"no gm/ID table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(COLUMNS)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"{path} holds a non-numeric value: {error}")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise TableError(f"{path} is not a table of {len(COLUMNS)} columns")
    return {key: data[:, column] for column, key in enumerate(KEYS)}


def branch(table):
    # keep the monotonic run that ends at VDD, so leakage ripple at the
    # weak-inversion plateau cannot fold the interpolation
    gm_id, id_w = table["gm_id"], table["id_w"]
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start] and id_w[start - 1] < id_w[start]:
        start -= 1
    if start >= len(gm_id) - 1:
        raise TableError("the gm/ID table has no monotonic range")
    return gm_id[start:], id_w[start:]


def density_for_gmid(corner, kind, length_um, gm_id, root=TABLES):
    gm_ids, densities = branch(load(corner, kind, length_um, root))
    if not gm_ids[-1] <= gm_id <= gm_ids[0]:
        raise ValueError(f"gm/ID {gm_id:g} 1/V is outside {gm_ids[-1]:.3f} to {gm_ids[0]:.3f} 1/V "
                         f"for {corner} {kind} L={length_um:g} um")
    return float(np.exp(np.interp(gm_id, gm_ids[::-1], np.log(densities[::-1]))))


def gmid_at_density(corner, kind, length_um, id_per_w, root=TABLES):
    gm_ids, densities = branch(load(corner, kind, length_um, root))
    if not densities[0] <= id_per_w <= densities[-1]:
        raise ValueError(f"ID/W {id_per_w:g} A/m is outside {densities[0]:.4g} to {densities[-1]:.4g} A/m "
                         f"for {corner} {kind} L={length_um:g} um")
    return float(np.interp(np.log(id_per_w), np.log(densities), gm_ids))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m allrail.gmid")
    parser.add_argument("--out", default=str(TABLES))
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)
    failures = build(arguments.out, arguments.limits)
    if failures:
        print(f"{failures} sweep(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
