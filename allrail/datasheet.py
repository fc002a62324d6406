"""Tables and curves of the datasheet, made from the folders of sign-off runs."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from allrail import measure, model

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "allrail.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MODES = {"1": "fast", "0": "low power"}
MODEL_FIGURES = {
    "a0_db": ("open-loop gain A0", "dB", "smallest"),
    "ugf_mhz": ("unity-gain frequency", "MHz", "smallest"),
    "pm_deg": ("phase margin", "deg", "smallest"),
    "psrr_vdd_100k_db": ("supply rejection at 100 kHz", "dB", "smallest"),
    "psrr_vss_100k_db": ("ground rejection at 100 kHz", "dB", "smallest"),
    "psrr_vdd_1m_db": ("supply rejection at 1 MHz", "dB", "smallest"),
    "psrr_vss_1m_db": ("ground rejection at 1 MHz", "dB", "smallest"),
    "en_100k_nv": ("input noise at 100 kHz", "nV/rtHz", "largest"),
    "offset_sigma_mv": ("offset sigma (Pelgrom)", "mV", "largest"),
    "ripple_peak_mv": ("ripple error, peak", "mV", "largest"),
    "ripple_rms_mv": ("ripple error, rms", "mV", "largest"),
    "psrr_err_db": ("rejection error against the transistors", "dB", "largest"),
}


class DatasheetError(RuntimeError):
    """A run folder that lacks what the datasheet needs."""


# run folders

def run_name(run):
    """The run's folder and the commit that it was made on, which make wrote into commit.txt."""
    path = Path(run) / "commit.txt"
    if not path.is_file() or not path.read_text().strip():
        raise DatasheetError(f"{path} is missing, so the run cannot be named")
    return f"{Path(run).name} at {path.read_text().strip()}"


def read_values(runs):
    """The rows of every spec/values.csv under the runs."""
    rows = []
    for run in runs:
        paths = sorted(Path(run).glob("**/spec/values.csv")) or sorted(Path(run).glob("values.csv"))
        if not paths:
            raise DatasheetError(f"{run} holds no values.csv")
        for path in paths:
            with path.open(newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                    raise DatasheetError(f"{path} is not a table of rows")
                for record in reader:
                    try:
                        value = float(record["value"])
                    except ValueError:
                        raise DatasheetError(f"{path}: {record['row']} has no number: {record['value']!r}")
                    rows.append({"row": record["row"], "where": record["where"], "value": value,
                                 "unit": record["unit"]})
    if not rows:
        raise DatasheetError("the runs hold no figures")
    return rows


def read_limits(config=CONFIG):
    """Each [[spec]] row of the configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    limits = {}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        limits.update(read_limits(ROOT / include))
    for spec in data.get("spec", []):
        limits[spec["name"]] = spec
    return limits


def mode_of(where):
    match = re.search(r"\bfast=(\d)", where)
    return MODES.get(match.group(1), "") if match else ""


def corner_of(where):
    return where.split()[0] if where else ""


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return ""


SOURCES = {"model": "model", "rtl": "RTL", "rtl_reset": "RTL", "flow": "routed logic",
           "cosim": "RTL, transistors"}


def source_of(name, figure):
    bench = figure.split(".")[0]
    if name == "model_agreement":
        return "extracted core"
    return SOURCES.get(bench, "extracted core")


def characteristics(rows, limits):
    """One line per row and mode: least, typical (tt, worst of its combinations) and greatest."""
    groups = {}
    for row in rows:
        groups.setdefault((row["row"], mode_of(row["where"])), []).append(row)
    lines = []
    for (name, mode), entries in groups.items():
        spec = limits.get(name)
        if spec is None:
            raise DatasheetError(f"the run has a row {name} that the configuration lacks")
        values = [entry["value"] for entry in entries]
        typical = [entry["value"] for entry in entries if corner_of(entry["where"]) == "tt"]
        pick = "smallest" if "min" in spec else "largest"
        lines.append({
            "row": name, "mode": mode, "about": spec.get("about", ""), "unit": entries[0]["unit"],
            "least": min(values), "typical": measure.worst_of(typical, pick) if typical else math.nan,
            "greatest": max(values), "limit": limit_text(spec), "stretch": bool(spec.get("stretch")),
            "corners": sorted({corner_of(entry["where"]) for entry in entries}),
            "source": source_of(name, spec["figure"]),
        })
    return lines


def model_figures(runs):
    """The model bench's figures at each corner, read from its command logs."""
    figures = {}
    logs = [log for run in runs for log in sorted(Path(run).glob("**/spec/model/*/command.log"))]
    for log in logs:
        corner = log.parent.name
        values = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        missing = set(MODEL_FIGURES) - set(values)
        if missing:
            raise DatasheetError(f"{log} lacks {', '.join(sorted(missing))}")
        figures[corner] = values
    if not figures:
        raise DatasheetError("the runs hold no run of the model bench")
    return figures


def model_lines(figures):
    lines = []
    for name, (label, unit, pick) in MODEL_FIGURES.items():
        values = [corner_values[name] for corner_values in figures.values()]
        lines.append({"row": label, "unit": unit, "least": min(values), "greatest": max(values),
                      "typical": figures["tt"][name] if "tt" in figures else math.nan,
                      "corners": sorted(figures)})
    return lines


def number(value):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.4g}"


def print_table(lines, models):
    print(f"{'row':28} {'mode':10} {'least':>9} {'typical':>9} {'greatest':>9}  {'unit':8} limit")
    for line in sorted(lines, key=lambda line: (line["row"], line["mode"])):
        limit = line["limit"] + (" (stretch)" if line["stretch"] else "")
        print(f"{line['row']:28} {line['mode']:10} {number(line['least']):>9} {number(line['typical']):>9} "
              f"{number(line['greatest']):>9}  {line['unit']:8} {limit}")
    if models:
        print()
        print(f"{'model, fast mode':40} {'least':>9} {'typical':>9} {'greatest':>9}  unit")
        for line in model_lines(models):
            print(f"{line['row']:40} {number(line['least']):>9} {number(line['typical']):>9} "
                  f"{number(line['greatest']):>9}  {line['unit']}")


# restructuredtext tables

def list_table(title, header, body, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        text.append("   * - " + (cells[0] or "\\ "))
        text.extend("     - " + (cell or "\\ ") for cell in cells[1:])
    return "\n".join(text) + "\n"


def characteristics_rst(lines, models, run):
    body = []
    for line in sorted(lines, key=lambda line: (line["stretch"], line["row"], line["mode"])):
        about = line["about"] + (" (stretch goal)" if line["stretch"] else "")
        body.append([about, line["mode"], number(line["least"]), number(line["typical"]),
                     number(line["greatest"]), line["unit"], line["limit"], line["source"]])
    text = [f".. generated by python -m allrail.datasheet from the run {run}; do not edit", ""]
    text.append(list_table("Electrical characteristics over tt, ss_hot, ss_cold, ff_cold and ff_hot",
                           ["Parameter", "Mode", "Min", "Typ", "Max", "Unit", "Limit", "From"], body,
                           [40, 9, 8, 8, 8, 8, 10, 10]))
    body = [[line["row"], number(line["least"]), number(line["typical"]), number(line["greatest"]), line["unit"]]
            for line in model_lines(models)]
    text.append(list_table("Model figures, fast mode, worst of VCM 0.3 V, VDD/2 and VDD-0.3 V at each corner",
                           ["Figure", "Min", "Typ", "Max", "Unit"], body, [50, 10, 10, 10, 10]))
    return "\n".join(text)


# chopped mode

CHOPPED_CORNERS = CORNERS
CHOP_RATES_HZ = {"fast": (500e3, 250e3, 125e3, 62.5e3), "low power": (125e3, 62.5e3)}


def _figures_of(path, names):
    text = path.read_text()
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise DatasheetError(f"{path} has no {name}")
        values[name] = float(match.group(1))
    return values


def _combination(corner, position, fast):
    """Folder names of one corner and combination, as a run's table or the command line writes them."""
    return [f"{corner}_cm_position_{position:g}_fast_{fast:g}", f"{corner}_cm_position_{position:.1f}_fast_{fast:.1f}"]


def chopped_samples(run, corner, position):
    """Straight and crossed errors of every mismatch sample of the chopped residual, in volts."""
    logs = sorted(log for name in _combination(corner, position, 1)
                  for log in Path(run).glob(f"spec/chopoffset/{name}_sample_*/post.log"))
    if len(logs) < 2:
        raise DatasheetError(f"{run} holds fewer than two chopped samples at {corner}, VCM position {position}")
    figures = [_figures_of(log, ("straight_mv", "crossed_mv")) for log in logs]
    straight = np.array([values["straight_mv"] for values in figures]) * 1e-3
    crossed = np.array([values["crossed_mv"] for values in figures]) * 1e-3
    return straight, crossed


def chopped_dynamic(run, corner, position, fast):
    paths = [Path(run) / "spec" / "chopdyn" / name / "post.log" for name in _combination(corner, position, fast)]
    path = next((path for path in paths if path.is_file()), None)
    if path is None:
        raise DatasheetError(f"{paths[0]} is missing")
    return _figures_of(path, ("dynamic_uv",))["dynamic_uv"] * 1e-6


def chopped_noise_fit(run, corner):
    """The worst of the model's noise fits over its three input levels at one corner."""
    fits = []
    for level in (1, 2, 3):
        _, fit, _ = _model_fit(run, corner, level)
        fits.append(model.Noise(**fit["noise"]))
    return max(fits, key=lambda noise: model.chopped_noise(noise.white_v, noise.corner_hz, 62.5e3).floor_v)


def chopped_lines(run):
    """Unchopped and residual offset, dynamic part and the model's residual bound at each corner."""
    lines = []
    for corner in CHOPPED_CORNERS:
        for position, label in ((0, "0.1 V"), (1, "VDD-0.1 V")):
            straight, crossed = chopped_samples(run, corner, position)
            unchopped = (straight - crossed) / 2
            residual = (straight + crossed) / 2
            dynamic = chopped_dynamic(run, corner, position, 1)
            bound = model.chopped_residual(np.std(residual, ddof=1), dynamic, float(np.mean(residual)))
            lines.append({"corner": corner, "vcm": label, "samples": residual.size,
                          "unchopped_mv": float(np.std(unchopped, ddof=1)) * 1e3,
                          "residual_uv": bound.sigma_v * 1e6, "mean_uv": bound.mean_v * 1e6,
                          "dynamic_uv": dynamic * 1e6, "bound_uv": bound.bound_v * 1e6,
                          "reduction": float(np.std(unchopped, ddof=1)) / bound.sigma_v})
    return lines


def chopped_noise_lines(run):
    lines = []
    for corner in CHOPPED_CORNERS:
        noise = chopped_noise_fit(run, corner)
        floors = {rate: model.chopped_noise(noise.white_v, noise.corner_hz, rate).floor_v
                  for rate in CHOP_RATES_HZ["fast"]}
        lines.append({"corner": corner, "white_nv": noise.white_v * 1e9, "corner_khz": noise.corner_hz / 1e3,
                      "at_1k_nv": model.noise_density(1e3, noise.white_v, noise.corner_hz) * 1e9,
                      "floors_nv": {rate: floor * 1e9 for rate, floor in floors.items()}})
    return lines


def chopped_rst(lines, noise_lines, run):
    text = [f".. generated by python -m allrail.datasheet from the run {run}; do not edit", ""]
    body = [[line["corner"], line["vcm"], str(line["samples"]), number(line["unchopped_mv"]),
             number(line["residual_uv"]), number(line["mean_uv"]), number(line["dynamic_uv"]),
             number(line["bound_uv"]), number(line["reduction"])] for line in lines]
    text.append(list_table("Offset chopped and unchopped, fast mode, 500 kHz, same mismatch samples",
                           ["Corner", "VCM", "Samples", "Unchopped sigma (mV)", "Residual sigma (uV)",
                            "Residual mean (uV)", "Dynamic part (uV)", "Mean + 3 sigma (uV)", "Reduction"],
                           body, [10, 10, 8, 12, 12, 12, 12, 12, 10]))
    rates = CHOP_RATES_HZ["fast"]
    body = [[line["corner"], number(line["white_nv"]), number(line["corner_khz"]), number(line["at_1k_nv"])]
            + [number(line["floors_nv"][rate]) for rate in rates] for line in noise_lines]
    text.append(list_table("Input noise near DC, model fitted to .noise, worst input level, fast mode",
                           ["Corner", "White (nV/rtHz)", "Flicker corner (kHz)", "Unchopped at 1 kHz (nV/rtHz)"]
                           + [f"Chopped at {rate / 1e3:g} kHz (nV/rtHz)" for rate in rates],
                           body, [10, 12, 12, 14] + [12] * len(rates)))
    return "\n".join(text)


def plot_chopped_offset(run, path, note):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(len(CHOPPED_CORNERS), 2, figsize=(6.4, 1.5 * len(CHOPPED_CORNERS)))
    for row, corner in zip(axes, CHOPPED_CORNERS):
        for position, label in ((0, "VCM 0.1 V"), (1, "VCM VDD-0.1 V")):
            straight, crossed = chopped_samples(run, corner, position)
            row[0].hist((straight - crossed) / 2 * 1e3, bins=12, histtype="step", label=label)
            row[1].hist((straight + crossed) / 2 * 1e6, bins=12, histtype="step", label=label)
        row[0].set_ylabel(f"{corner}\nsamples")
        for axis in row:
            axis.grid(True, alpha=0.3)
    axes[0][0].set_title("unchopped offset (mV)")
    axes[0][1].set_title("chopped residual (uV)")
    axes[0][1].legend(fontsize=6)
    _save(figure, path, note)


def chopping_wave(wave_run):
    """The mixed-signal bench's record of one mismatch sample at tt, and its printed figures."""
    folders = sorted(Path(wave_run).glob("spec/cosim/tt*sample_*"))
    if not folders:
        raise DatasheetError(f"{wave_run} holds no mismatch sample of the cosim bench")
    folder = folders[0]
    figures = _figures_of(folder / "post.log", ("residual_uv", "alternating_uv", "chop_khz"))
    return folder, measure.read_wrdata(folder / "cosim.txt"), figures


def plot_chopping(run, wave_run, path, note):
    folder, data, figures = chopping_wave(wave_run)
    time = data["time"].real
    error = data["error"].real
    phase = data["v(phase)"].real
    logic = float(np.median(data["v(vdd_logic)"].real))
    edges = time[1:][np.diff((phase > logic / 2).astype(int)) != 0]
    if edges.size < 5:
        raise DatasheetError(f"{folder} holds fewer than five phase edges")
    start, stop = edges[-5], edges[-1]
    shown = (time >= start - 0.2e-6) & (time <= stop)

    # the model from the same edges, first order at the tt fit's unity-gain frequency, with the
    # first half's settled level and the pair average read from the transistors
    _, fit, open_loop = _model_fit(run)
    tau = model.settling_tau(model.unity_gain_frequency(*open_loop))
    residual = figures["residual_uv"] * 1e-6
    half = edges[-4] - start
    first = measure.mean_over(time, error, start + 0.75 * half, start + half)
    modelled = model.chopped_output(time[shown & (time >= start)] - start, 0.0, residual, first - residual,
                                    figures["chop_khz"] * 1e3, tau, initial=2 * residual - first)

    pyplot = _pyplot()
    figure, (wave, logic_axis) = pyplot.subplots(2, 1, figsize=(6.4, 3.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1]})
    wave.plot(time[shown] * 1e6, error[shown] * 1e3, label="transistors, RTL through d_cosim")
    wave.plot(time[shown & (time >= start)] * 1e6, modelled * 1e3, "--", label="model")
    wave.axhline(figures["residual_uv"] * 1e-3, color="0.5", lw=0.8, label="pair average")

    # the switching spikes reach tens of millivolts for a few nanoseconds; the axis shows the levels
    span = 3 * abs(first - residual) * 1e3 + abs(residual) * 1e3
    wave.set_ylim(-span, span)
    wave.set_ylabel("output - input (mV), edges clipped")
    wave.set_title(f"follower chopped at {figures['chop_khz']:g} kHz, tt, fast mode, VCM 0.1 V, one mismatch sample")
    wave.legend(fontsize=6)
    logic_axis.plot(time[shown] * 1e6, data["v(phase)"].real[shown], label="phase")
    logic_axis.plot(time[shown] * 1e6, data["v(sample)"].real[shown], label="sample")
    logic_axis.set_ylabel("V")
    logic_axis.set_xlabel("time (us)")
    logic_axis.legend(fontsize=6, loc="right")
    for axis in (wave, logic_axis):
        axis.grid(True, alpha=0.3)
    _save(figure, path, note)


# curves

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
    return pyplot


def _save(figure, path, note):
    figure.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": "allrail.datasheet"})


def _frame(axis, title, xlabel, ylabel, **legend):
    axis.set_title(title)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(**legend)


def _run_folder(run, bench, corner, suffix=""):
    folder = Path(run) / "spec" / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def _loop(path):
    data = measure.read_wrdata(path)
    return data["frequency"].real, measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])


def plot_ugf(run, path, note):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 2.8), sharex=True)
    for axis, (flag, mode) in zip(axes, MODES.items()):
        for corner in CORNERS:
            folder = _run_folder(run, "cm", corner, f"_fast_{flag}")
            points = []
            for held in sorted(folder.glob("held_*.txt")):
                freq, loop_gain = _loop(held)
                level = measure.read_wrdata(held)["vcm_level"].real[0]
                points.append((level, measure.ugf_and_phase_margin(freq, loop_gain)[0] / 1e6))
            if not points:
                raise DatasheetError(f"{folder} holds no loop-gain runs")
            points.sort()
            axis.plot(*zip(*points), label=corner)
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("input common mode (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("unity-gain frequency (MHz)")
    axes[1].legend()
    _save(figure, path, note)


def _model_fit(run, corner="tt", level=2):
    folder = _run_folder(run, "model", corner) / f"level_{level}"
    fit = json.loads((folder / "model_fit.json").read_text())
    return folder, fit, model.OpenLoop(**fit["open_loop"])


def plot_loop(run, path, note):
    folder, fit, open_loop = _model_fit(run)
    freq, loop_gain = _loop(folder / "follower" / "loop.txt")
    fitted = model.open_loop_gain(freq, *open_loop)
    pyplot = _pyplot()
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(5, 4), sharex=True)
    magnitude.semilogx(freq, 20 * np.log10(np.abs(loop_gain)), label="transistors")
    magnitude.semilogx(freq, 20 * np.log10(np.abs(fitted)), "--", label="model")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop_gain))), label="transistors")
    phase.semilogx(freq, model.open_loop_phase_deg(freq, *open_loop[1:]), "--", label="model")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-200, 10)
    magnitude.set_title(f"unity-gain loop, tt, fast mode, VCM {fit['level_v']:.2f} V")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    _save(figure, path, note)


def plot_rejection(run, path, note):
    folder, fit, open_loop = _model_fit(run)
    data = measure.read_wrdata(folder / "follower" / "rejection.txt")
    freq = data["frequency"].real
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for rail, column, label in (("vdd", "supply_out", "supply"), ("vss", "ground_out", "ground")):
        supply = model.SupplyGain(**fit["supply"][rail])
        line, = axis.semilogx(freq, -20 * np.log10(np.abs(data[column])), label=f"{label}, transistors")
        axis.semilogx(freq, model.rejection_db(freq, open_loop, supply), "--", color=line.get_color(),
                      label=f"{label}, model")
    _frame(axis, f"follower rejection, tt, fast mode, VCM {fit['level_v']:.2f} V", "frequency (Hz)",
           "rejection (dB)")
    _save(figure, path, note)


def plot_noise(run, path, note):
    folder, fit, _ = _model_fit(run)
    data = measure.read_wrdata(folder / "follower" / "noise.txt")
    freq = data["frequency"].real
    noise = model.Noise(**fit["noise"])
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(5, 3))
    axis.loglog(freq, data["input_noise"].real * 1e9, label=".noise, transistors")
    axis.loglog(freq, model.noise_density(freq, *noise) * 1e9, "--",
                label=f"model: {noise.white_v * 1e9:.1f} nV/rtHz, corner {noise.corner_hz / 1e3:.0f} kHz")
    _frame(axis, f"input-referred noise, tt, fast mode, VCM {fit['level_v']:.2f} V", "frequency (Hz)",
           "input noise (nV/rtHz)")
    _save(figure, path, note)


def offsets(mismatch, mode):
    values = []
    for log in sorted(Path(mismatch).glob(f"{mode}/spec/offset/*_sample_*/post.log")):
        match = re.search(r"^vos_mv = (\S+)$", log.read_text(), re.M)
        if not match:
            raise DatasheetError(f"{log} has no offset")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise DatasheetError(f"{mismatch}/{mode} holds fewer than two samples")
    return np.array(values)


def plot_offset(mismatch, path, note):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for mode, label in (("lowpower", "low power"), ("fast", "fast")):
        values = offsets(mismatch, mode)
        axis.hist(values, bins=25, alpha=0.6,
                  label=f"{label}: {values.size} samples, sigma {np.std(values, ddof=1):.2f} mV")
    _frame(axis, "offset, ss_hot, VCM 0.1 V", "input offset (mV)", "samples", loc="upper left", fontsize=7)
    _save(figure, path, note)


def plot_staircase(run, path, note):
    data = measure.read_wrdata(_run_folder(run, "buffer", "tt") / "buffer_wave.txt")
    time = data["time"].real * 1e6
    error = (data["output"].real - data["input"].real) * 1e3
    pyplot = _pyplot()
    figure, (wave, detail) = pyplot.subplots(2, 1, figsize=(5, 4), sharex=True)
    wave.plot(time, data["input"].real, label="input")
    wave.plot(time, data["output"].real, "--", label="output")
    wave.set_ylabel("V")
    wave.set_title("follower staircase, tt: up in fast mode, down in low power, then a step in fast mode")
    wave.title.set_fontsize(7)
    wave.legend()
    detail.plot(time, error)
    detail.set_ylim(-10, 10)
    detail.set_ylabel("output - input (mV)")
    detail.set_xlabel("time (us)")
    for axis in (wave, detail):
        axis.grid(True, alpha=0.3)
    _save(figure, path, note)


def write(run, mismatch, wave_run, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = run_name(run)
    note = f"signoff run {name}, extracted core"
    lines = characteristics(read_values([run]), read_limits())
    (out / "characteristics.rst").write_text(characteristics_rst(lines, model_figures([run]), name))
    plot_ugf(run, out / "ugf_vs_vcm.png", note)
    plot_loop(run, out / "loop_gain.png", note)
    plot_rejection(run, out / "rejection.png", note)
    plot_noise(run, out / "noise.png", note)
    plot_staircase(run, out / "staircase.png", note)
    plot_offset(mismatch, out / "offset.png", f"make mismatch {run_name(mismatch)}, extracted core")
    (out / "chopped.rst").write_text(chopped_rst(chopped_lines(run), chopped_noise_lines(run), name))
    plot_chopped_offset(run, out / "chopped_offset.png", note)
    plot_chopping(run, wave_run, out / "chopping.png",
                  f"cosim bench {run_name(wave_run)}, extracted core; model from {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m allrail.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="print the main table of one or more runs")
    table.add_argument("runs", nargs="+")
    writer = commands.add_parser("write", help="write the tables and curves of the datasheet")
    writer.add_argument("run")
    writer.add_argument("mismatch")
    writer.add_argument("wave")
    writer.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            print_table(characteristics(read_values(args.runs), read_limits()), model_figures(args.runs))
        else:
            write(args.run, args.mismatch, args.wave, args.out)
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
