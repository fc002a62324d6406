import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from allrail import measure, model

DECKS = ROOT / "bench" / "model"
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NOISE_BAND_HZ = (1e3, 1e6)
FOLLOWER_MATCH_V = 1e-3


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SystemExit(f"model: cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def kit_avt(pdk_root):
    """AVT in V um of each device type, from the kit's mismatch parameters."""
    text = (pdk_root / MISMATCH_LIB).read_text()
    avt = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_hv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SystemExit(f"model: no threshold mismatch for sg13_hv_{kind} in the kit")
        avt[kind] = spice_number(match.group(1))
    return avt


def spiceinit(pdk_root, init_lines):
    """The kit's OSDI models, one thread, and the configuration's own lines."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for line in (pdk_root / KIT_SPICEINIT).read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2")
            if not Path(path).is_file():
                raise SystemExit(f"model: the kit's OSDI file {path} is missing")
            lines.append(f"osdi {path}")
    if len(lines) == 4:
        raise SystemExit("model: the kit's .spiceinit loads no OSDI model")
    return "\n".join(lines + list(init_lines)) + "\n"


def run_deck(folder, deck, init, extra):
    """Run one of the model's decks in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    links = {"header.spice": os.environ["SIGNOFF_HEADER"], "cells.spice": os.environ["SIGNOFF_NETLIST"],
             "allrail.spice": ROOT / "netlist" / "allrail.spice"}
    for name, target in links.items():
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    for name, text in extra.items():
        (folder / name).write_text(text)
    (folder / deck).write_text((DECKS / deck).read_text())

    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"model: {deck} failed in {folder} (exit {result.returncode}): "
                         + "; ".join(errors[:3]))
    return text


def printed(log, pattern):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*({pattern})\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def device_sizes(netlist, names):
    """Total W and L in um and the device type of each named instance of the netlist."""
    sizes = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in names:
            continue
        kind = next((field for field in fields if field.startswith("sg13_hv_")), None)
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if kind is None or "w" not in params or "l" not in params:
            raise SystemExit(f"model: cannot read the size of {fields[0]}")
        sizes[fields[0].lower()] = (kind.removeprefix("sg13_hv_"), spice_number(params["w"]) * 1e6,
                                    spice_number(params["l"]) * 1e6)
    missing = set(names) - set(sizes)
    if missing:
        raise SystemExit(f"model: the netlist lacks {', '.join(sorted(missing))}")
    return sizes


def offset_devices(gm, sizes, avt):
    devices = []
    for name, value in gm.items():
        kind, width, length = sizes[name]
        devices.append(model.Device(name, value, width, length, avt[kind]))
    return devices


def level_figures(folder, level, init_follower, init_open, avt):
    """Fit the model at one input level and compare its rejection with the transistors'."""
    extra = {"level.spice": f".param level={level:.6f}\n"}
    log = run_deck(folder / "follower", "follower.spice", init_follower, extra)

    nodes = printed(log, r"[a-z0-9_.]+")
    # psp reports a pmos's gm as negative
    gm = {name.removeprefix("gm_"): abs(value) for name, value in nodes.items() if name.startswith("gm_")}
    voltages = {name: value for name, value in nodes.items() if not name.startswith("gm_")}
    if len(gm) != 8 or "out" not in voltages or "inn" not in voltages:
        raise SystemExit(f"model: the follower's operating point is incomplete in {folder}")
    nodeset = "".join(f".nodeset v({name})={value:.10e}\n" for name, value in voltages.items()
                      if name not in ("temp", "frequency"))
    log = run_deck(folder / "open_loop", "open_loop.spice", init_open, extra | {"nodeset.spice": nodeset})
    held = printed(log, r"v\(out\)")
    if "v(out)" not in held or abs(held["v(out)"] - voltages["out"]) > FOLLOWER_MATCH_V:
        raise SystemExit(f"model: the open loop's operating point left the follower's in {folder}")

    # fits from the loop gain, the open-loop supply transfers and .noise
    data = measure.read_wrdata(folder / "follower" / "loop.txt")
    freq = data["frequency"].real
    loop_gain = measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])
    open_loop = model.fit_open_loop(freq, loop_gain)
    ugf = model.unity_gain_frequency(*open_loop)
    data = measure.read_wrdata(folder / "open_loop" / "open_loop.txt")
    supply = {rail: model.fit_supply_gain(data["frequency"].real, data[column], open_loop.pole1_hz, ugf / 2)
              for rail, column in (("vdd", "supply_out"), ("vss", "ground_out"))}
    data = measure.read_wrdata(folder / "follower" / "noise.txt")
    noise = model.fit_noise(data["frequency"].real, data["input_noise"].real, *NOISE_BAND_HZ)

    sizes = device_sizes(os.environ["SIGNOFF_NETLIST"], set(gm))
    gm_input = (gm["xxin_xmn1"] + gm["xxin_xmn2"] + gm["xxin_xmp1"] + gm["xxin_xmp2"]) / 2
    offset = model.offset_sigma(offset_devices(gm, sizes, avt), gm_input)

    def rejection(rail):
        return lambda at_hz: 10 ** (model.rejection_db(at_hz, open_loop, supply[rail]) / 20)

    peak, rms = model.ripple_error(model.RIPPLE_VDD, model.RIPPLE_VSS, rejection("vdd"), rejection("vss"))

    # the transistors' closed-loop rejection at 100 kHz
    data = measure.read_wrdata(folder / "follower" / "rejection.txt")
    transistors = {rail: measure.rejection_db(data["frequency"].real, data[column], 1e5)
                   for rail, column in (("vdd", "supply_out"), ("vss", "ground_out"))}
    predicted = {rail: float(model.rejection_db(1e5, open_loop, supply[rail])) for rail in ("vdd", "vss")}

    # the fitted parameters, for the datasheet's curves
    fit = {"level_v": level, "open_loop": open_loop._asdict(), "noise": noise._asdict(),
           "supply": {rail: gain._asdict() for rail, gain in supply.items()}}
    (folder / "model_fit.json").write_text(json.dumps(fit, indent=1) + "\n")

    figures = {
        "a0_db": 20 * math.log10(open_loop.a0),
        "pole1_hz": open_loop.pole1_hz,
        "pole2_mhz": open_loop.pole2_hz / 1e6,
        "zero_mhz": open_loop.zero_hz / 1e6,
        "ugf_mhz": ugf / 1e6,
        "pm_deg": model.phase_margin_deg(*open_loop),
        "vdd_level_db": 20 * math.log10(supply["vdd"].level),
        "vdd_corner_hz": supply["vdd"].corner_hz,
        "vss_level_db": 20 * math.log10(supply["vss"].level),
        "vss_corner_hz": supply["vss"].corner_hz,
        "psrr_vdd_100k_db": predicted["vdd"],
        "psrr_vss_100k_db": predicted["vss"],
        "psrr_vdd_1m_db": float(model.rejection_db(1e6, open_loop, supply["vdd"])),
        "psrr_vss_1m_db": float(model.rejection_db(1e6, open_loop, supply["vss"])),
        "tran_vdd_100k_db": transistors["vdd"],
        "tran_vss_100k_db": transistors["vss"],
        "psrr_err_db": max(abs(predicted[rail] - transistors[rail]) for rail in ("vdd", "vss")),
        "en_white_nv": noise.white_v * 1e9,
        "en_corner_hz": noise.corner_hz,
        "en_100k_nv": float(model.noise_density(1e5, *noise)) * 1e9,
        "offset_sigma_mv": offset * 1e3,
        "ripple_peak_mv": peak * 1e3,
        "ripple_rms_mv": rms * 1e3,
    }
    return figures


# worst over the input levels, and the side on which each figure is worst
WORST = {
    "a0_db": "smallest", "ugf_mhz": "smallest", "pm_deg": "smallest",
    "psrr_vdd_100k_db": "smallest", "psrr_vss_100k_db": "smallest",
    "psrr_vdd_1m_db": "smallest", "psrr_vss_1m_db": "smallest",
    "psrr_err_db": "largest", "en_100k_nv": "largest", "offset_sigma_mv": "largest",
    "ripple_peak_mv": "largest", "ripple_rms_mv": "largest",
}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: model.py CONFIG")
    config = tomllib.loads((ROOT / sys.argv[1]).read_text())
    init_lines = config.get("spice", {}).get("init", [])
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    init_follower = spiceinit(pdk_root, init_lines)
    init_open = spiceinit(pdk_root, [line for line in init_lines if not line.startswith("optran")])
    avt = kit_avt(pdk_root)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = (0.3, vdd / 2, vdd - 0.3)
    results = []
    for index, level in enumerate(levels, start=1):
        figures = level_figures(folder / f"level_{index}", level, init_follower, init_open, avt)
        print(f"follower at {level:.3f} V: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        results.append(figures)

    print(f"AVT from the kit: nmos {avt['nmos'] * 1e3:.2f} mV um, pmos {avt['pmos'] * 1e3:.2f} mV um")
    for name, pick in WORST.items():
        print(f"{name} = {measure.worst_of([figures[name] for figures in results], pick):.4g}")


if __name__ == "__main__":
    main()
