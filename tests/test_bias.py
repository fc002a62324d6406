import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

LINES = {"ib_tail": "sink", "ib_top": "sink", "ib_pcas": "sink", "ib_abp": "sink", "ib_ncas": "source", "ib_abn": "source"}
TARGET = {"fast": 7.5e-6, "low": 1.25e-6}
# the tail line keeps 1.2 units in low-power mode, a fifth of its fast current
TAIL_LOW = 1.5e-6
LINE_TOLERANCE = 0.15
VREF_RANGE = (1.5, 1.9)
BIAS_BUDGET = 30e-6
STARTUP_TOLERANCE = 0.05
MAX_POINTS = 30000
TROUBLE = re.compile(r"(?i)\berror\b|failed|transient op|timestep too small|no such")


def simulate(deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    if not SPICEINIT.is_file():
        pytest.fail(f"the kit's ngspice start-up file is missing: {SPICEINIT}")
    if not (CASES / deck).is_file():
        pytest.fail(f"deck {deck} is missing from {CASES}")

    # the decks include netlist/allrail_bias.spice from the run folder
    with tempfile.TemporaryDirectory(prefix="allrail_bias_") as name:
        folder = Path(name)
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        shutil.copy(CASES / deck, folder / deck)
        (folder / "netlist").symlink_to(ROOT / "netlist", target_is_directory=True)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
        try:
            run = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=60)
        except subprocess.TimeoutExpired:
            pytest.fail(f"{deck}: ngspice ran past 60 s")

    log = run.stdout + run.stderr
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if run.returncode or trouble:
        pytest.fail(f"{deck}: ngspice exit {run.returncode}: " + " | ".join(trouble[:5]))

    results = {}
    for line in log.splitlines():
        if not line.startswith("result"):
            continue
        words = line.split()
        if len(words) != 4:
            pytest.fail(f"{deck}: unreadable result line {line!r}")
        try:
            results[words[1], words[2]] = float(words[3])
        except ValueError:
            pytest.fail(f"{deck}: unreadable result line {line!r}")
    return results, log


def value(results, deck, mode, name):
    if (mode, name) not in results:
        pytest.fail(f"{deck} printed no {mode} {name}")
    return results[mode, name]


@pytest.fixture(scope="module")
def lines():
    results, _ = simulate("lines_tt.spice")
    return results


@pytest.mark.parametrize("mode", ["fast", "low"])
@pytest.mark.parametrize("line", list(LINES))
def test_line_current(lines, mode, line):
    current = value(lines, "lines_tt.spice", mode, line)
    # both loads are wired so that current in the line's own direction reads positive
    assert current > 0, f"{line} runs the wrong way ({current:.3e} A), it should {LINES[line]} current"
    target = TARGET[mode]
    if (line, mode) == ("ib_tail", "low"):
        target = TAIL_LOW
    error = current / target - 1
    assert abs(error) < LINE_TOLERANCE, f"{line} in {mode} mode is {current * 1e6:.3f} uA, {error:+.1%} from target"


@pytest.mark.parametrize("mode", ["fast", "low"])
def test_vref(lines, mode):
    vref = value(lines, "lines_tt.spice", mode, "vref")
    assert VREF_RANGE[0] < vref < VREF_RANGE[1], f"vref in {mode} mode is {vref:.4f} V"
    midpoint = (value(lines, "lines_tt.spice", mode, "replica_p") + value(lines, "lines_tt.spice", mode, "replica_n")) / 2
    assert abs(vref - midpoint) < 5e-3, f"vref {vref:.4f} V is off the replica midpoint {midpoint:.4f} V"


def test_vref_ignores_mode(lines):
    shift = value(lines, "lines_tt.spice", "fast", "vref") - value(lines, "lines_tt.spice", "low", "vref")
    assert abs(shift) < 1e-3, f"vref moves by {shift * 1e3:.2f} mV with the mode"


def test_bias_budget(lines):
    supply = -value(lines, "lines_tt.spice", "fast", "supply")
    pin = -value(lines, "lines_tt.spice", "fast", "pin")
    outputs = sum(value(lines, "lines_tt.spice", "fast", line) for line in LINES)
    bias = supply + pin - outputs
    assert 0 < bias < BIAS_BUDGET, f"bias current in fast mode is {bias * 1e6:.2f} uA"


@pytest.mark.parametrize("deck", ["startup_1us.spice", "startup_3ms.spice"])
def test_startup(deck):
    results, log = simulate(deck)
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
    assert points, f"{deck} printed no transient point count"
    assert int(points[-1]) < MAX_POINTS, f"{deck} took {points[-1]} points"

    assert abs(value(results, deck, "ramp", "vdd") - 3.3) < 1e-3, "the ramp did not end at 3.3 V"
    settled = value(results, deck, "settled", "reference")
    assert settled > 0, f"the reference op current is {settled:.3e} A"
    assert abs(value(results, deck, "ramp", "reference_start")) < 0.01 * settled, "the ramp did not start from a dead bias"
    for name in ("reference", "ib_tail"):
        error = value(results, deck, "ramp", name) / value(results, deck, "settled", name) - 1
        assert abs(error) < STARTUP_TOLERANCE, f"{deck}: {name} ends {error:+.1%} from its operating point"
