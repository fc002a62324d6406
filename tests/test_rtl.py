import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "bench" / "rtl.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIGURES = ["failures"]
COUNTS = ["checked_clocks"]
LOG = """miss at 5000, clock 20: chop_on 1 phase 0 sample 0, expected 1 0 1
checked_clocks = 161740
failures = 3
bench/rtl/allrail_chopctl_tb.sv:312: $finish called at 40435000 (1s)
"""


# figures printed by a testbench

def test_figures_read():
    assert bench.parse_figures(LOG, FIGURES, COUNTS) == {"checked_clocks": 161740, "failures": 3}


@pytest.mark.parametrize("log", [
    LOG.replace("failures = 3\n", ""),
    LOG.replace("checked_clocks = 161740\n", ""),
    LOG.replace("failures = 3", "failures = x"),
    LOG.replace("failures = 3", "failures = 3.5"),
    LOG.replace("failures = 3", "failures = -1"),
    LOG.replace("checked_clocks = 161740", "checked_clocks = 0"),
    LOG + "failures = 0\n",
    "",
])
def test_figures_refused(log):
    with pytest.raises(SystemExit):
        bench.parse_figures(log, FIGURES, COUNTS)


# verilator's output

def test_lint_count():
    text = ("%Warning-UNUSEDSIGNAL: rtl/a.sv:3:17: Signal is not used: 'spare'\n"
            "    3 | logic spare;\n"
            "%Warning-WIDTHTRUNC: rtl/a.sv:9:5: Operator ASSIGN expects 5 bits\n")
    assert bench.lint_warnings(text) == 2
    assert bench.lint_warnings("- V e r i l a t i o n   R e p o r t\n") == 0


def test_lint_error_refused():
    with pytest.raises(SystemExit):
        bench.lint_warnings("%Error: rtl/a.sv:1:1: syntax error\n")


# steps that cannot run

def test_missing_tool(monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit):
        bench.tool("iverilog")


def test_failed_step(tmp_path):
    with pytest.raises(SystemExit):
        bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "step.log")
    assert (tmp_path / "step.log").is_file()


def test_unknown_bench(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["rtl.py", "nobench"])
    with pytest.raises(SystemExit):
        bench.main()
