import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "allrail_chopctl.sv"
TOP = "allrail_chopctl"
STEP_TIMEOUT_S = 600

# figures that each testbench prints, and its counts of checks, which must be above zero
BENCHES = {
    "logic": {
        "source": ROOT / "bench" / "rtl" / "allrail_chopctl_tb.sv",
        "figures": ["failures"],
        "counts": ["checked_clocks", "halves_checked", "runs_checked", "resets_checked"],
    },
    "reset": {
        "source": ROOT / "bench" / "rtl" / "allrail_chopctl_reset_tb.sv",
        "figures": ["unknown_outputs", "reset_failures"],
        "counts": ["patterns", "checked_samples"],
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
INTEGER = re.compile(r"[+-]?\d+")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"rtl: {name} is not on the PATH")
    return path


def run(command, folder, log_name):
    """Run one step, keep its output in the folder, and stop on any failure."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=STEP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"rtl: {Path(command[0]).name} did not finish in {STEP_TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        sys.stderr.write(output)
        raise SystemExit(f"rtl: {Path(command[0]).name} ended with code {result.returncode}")
    return output


def parse_figures(text, figures, counts):
    """The bench's figures by name, refusing a missing, repeated or unreadable one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in figures and name not in counts:
            continue
        if not INTEGER.fullmatch(value):
            raise SystemExit(f"rtl: cannot read {name} from {line.strip()!r}")
        if name in found:
            raise SystemExit(f"rtl: {name} is printed twice")
        found[name] = int(value)
    for name in figures + counts:
        if name not in found:
            raise SystemExit(f"rtl: the bench printed no {name}")
    for name in counts:
        if found[name] <= 0:
            raise SystemExit(f"rtl: the bench checked nothing ({name} = {found[name]})")
    for name in figures:
        if found[name] < 0:
            raise SystemExit(f"rtl: {name} is negative")
    return found


def lint_warnings(text):
    """Verilator's warning count, refusing any error."""
    if re.search(r"^%Error", text, re.M):
        raise SystemExit("rtl: verilator reported an error")
    return len(re.findall(r"^%Warning-", text, re.M))


def work_folder(bench):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "rtl" / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(bench, folder):
    spec = BENCHES[bench]
    for source in (spec["source"], RTL):
        if not source.is_file():
            raise SystemExit(f"rtl: {source} is missing")
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(spec["source"]), str(RTL)], folder, f"{bench}_compile.log")
    output = run([tool("vvp"), "-n", str(image)], folder, f"{bench}_sim.log")
    for line in output.splitlines():
        if not FIGURE.match(line):
            print(line, file=sys.stderr)
    return parse_figures(output, spec["figures"], spec["counts"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: rtl.py {'|'.join(BENCHES)}")
    bench = sys.argv[1]
    folder = work_folder(bench)

    figures = simulate(bench, folder)

    # the block's own lint rides with the logic bench
    if bench == "logic":
        output = run([tool("verilator"), "--lint-only", "-Wall", "-Wno-fatal", "--top-module", TOP, str(RTL)],
                     folder, "lint.log")
        figures["lint_warnings"] = lint_warnings(output)
        for line in output.splitlines():
            if line.startswith("%Warning"):
                print(line, file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
