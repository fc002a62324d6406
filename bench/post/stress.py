import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

RATING_V = 3.3


def device_name(shown):
    # show prints n.PATH.nsg13_hv_... cut to 21 characters, so keep PATH alone
    parts = shown.split(".")
    if parts and parts[0] == "n":
        parts = parts[1:]
    if len(parts) > 1 and ("nsg13_hv_nmos".startswith(parts[-1]) or "nsg13_hv_pmos".startswith(parts[-1])):
        parts = parts[:-1]
    return ".".join(parts)


def read_show(path):
    devices = {}
    names = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] in ("vgs", "vds") and names:
            if len(fields) != len(names) + 1:
                raise measure.MeasureError(f"{path.name}: {fields[0]} row does not match its device row")
            for name, value in zip(map(device_name, names), fields[1:]):
                if value.startswith("?"):
                    continue
                devices.setdefault(name, {"vgs": 0.0, "vds": 0.0})
                devices[name][fields[0]] = abs(float(value))
    mos = {name: values for name, values in devices.items() if name.startswith("x.")}
    if not mos:
        raise measure.MeasureError(f"{path.name} lists no MOS device")
    return mos


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = sorted(folder.glob("stress_op_*.txt"))
    if len(paths) != 4:
        raise SystemExit(f"stress: expected 4 operating points, found {len(paths)}")

    worst = {}
    for path in paths:
        for name, values in read_show(path).items():
            entry = worst.setdefault(name, {"vgs": 0.0, "vds": 0.0})
            entry["vgs"] = max(entry["vgs"], values["vgs"])
            entry["vds"] = max(entry["vds"], values["vds"])

    step = measure.read_wrdata(folder / "stress_step.txt")
    output_p = {"vgs": float(np.max(step["supply"] - step["gate_p"])), "vds": float(np.max(step["supply"] - step["output"]))}
    output_n = {"vgs": float(np.max(step["gate_n"])), "vds": float(np.max(step["output"]))}
    for name, values in (("x.xcore.xout.xmpo", output_p), ("x.xcore.xout.xmno", output_n)):
        entry = worst.setdefault(name, {"vgs": 0.0, "vds": 0.0})
        entry["vgs"] = max(entry["vgs"], values["vgs"])
        entry["vds"] = max(entry["vds"], values["vds"])

    print(f"{'device':48s} {'|vgs| V':>8s} {'|vds| V':>8s}")
    for name in sorted(worst):
        values = worst[name]
        flag = "  above 3.3 V" if max(values.values()) > RATING_V else ""
        print(f"{name:48s} {values['vgs']:8.3f} {values['vds']:8.3f}{flag}")
    over = sum(1 for values in worst.values() if max(values.values()) > RATING_V)
    print(f"{over} of {len(worst)} devices see more than {RATING_V} V")
    print(f"vmax_v = {max(max(values.values()) for values in worst.values()):.4f}")


if __name__ == "__main__":
    main()
