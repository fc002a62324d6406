import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "rules" / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)
DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write_all(tmp_path_factory.mktemp("rules"))


@pytest.mark.parametrize("order", ["fwd", "rev"])
@pytest.mark.parametrize("name", sorted(make_cases.CASES))
def test_case_verdict(cases, name, order):
    path = next(p for p in cases if p.name == f"{name}_{order}.gds")
    expected = cases[path]
    _, violations = rules.check(path)
    if expected is None:
        assert violations == []
    else:
        assert len(violations) == 1 and violations[0].startswith(expected + ":"), violations


def test_layers_and_values_are_the_kits():
    text = (DECKS / "layers_def.drc").read_text()
    layers = {name: (int(l), int(d)) for name, l, d in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    assert (rules.ACTIV, rules.CONT, rules.NSD_BLOCK, rules.PSD, rules.NWELL, rules.PWELL_BLOCK) == (
        layers["activ_drw"], layers["cont_drw"], layers["nsd_block"], layers["psd_drw"], layers["nwell_drw"],
        layers["pwell_block"])
    kit_metals = {f"M{n}": layers[f"metal{n}_drw"] for n in range(1, 6)} | {"TM2": layers["topmetal2_drw"]}
    assert rules.METALS == kit_metals
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LU_B == values["LU_b"]
    kit = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, metal, width, space, run in rules.SPACING:
        key = kit.get(rule, "Mn_" + rule[-1])
        assert (width, space, run) == (values[key + "_w"], values[key], values[key + "_cr"]), rule
    assert sorted(r[0] for r in rules.SPACING) == sorted(
        ["M1.e", "TM2.bR"] + [f"M{n}.e" for n in range(2, 6)] + [f"M{n}.f" for n in range(1, 6)])


def write_library(path, cells):
    lib = gdstk.Library("bad")
    for name, shapes in cells.items():
        lib.new_cell(name).add(*shapes)
    lib.write_gds(path)
    return path


@pytest.mark.parametrize("kind", ["missing", "garbled", "no_top_cell", "no_shapes", "two_top_cells"])
def test_cannot_run_fails(tmp_path, kind, capsys):
    path = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        path.write_bytes(bytes(range(256)) * 8)
    elif kind == "no_top_cell":
        write_library(path, {})
    elif kind == "no_shapes":
        write_library(path, {"empty": []})
    elif kind == "two_top_cells":
        write_library(path, {name: [gdstk.rectangle((0, 0), (1, 1), layer=8)] for name in ("a", "b")})
    with pytest.raises(rules.CheckError):
        rules.check(path)
    assert rules.main([str(path)]) == 2
    assert capsys.readouterr().out.startswith("RULES ERROR")


@pytest.mark.parametrize("name, code, verdict", [("m2_fail_0p22", 1, "RULES FAIL"), ("m2_pass_0p25", 0, "RULES PASS"),
                                                 ("missing", 2, "RULES ERROR")])
def test_command_line(cases, tmp_path, name, code, verdict):
    path = next((p for p in cases if p.name == f"{name}_fwd.gds"), tmp_path / "missing.gds")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == code
    assert done.stdout.strip().splitlines()[-1].startswith(verdict)
