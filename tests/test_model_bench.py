import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """* cells
.subckt allrail_core vdd vss inp inn out
Xxin_xmn1 dn1 inn ns vss sg13_hv_nmos w=204u l=1.5u ng=24 ad=38.76p
Xxin_xmp1 dp1 inn ps vdd sg13_hv_pmos w=240u l=1u ng=30
X88 vdd ib_pcas cap_cmim l=26u w=26u
.ends allrail_core
"""


# numbers with spice suffixes

@pytest.mark.parametrize("text, value", [
    ("204u", 204e-6), ("1.5u", 1.5e-6), ("0.007", 7e-3), ("3", 3.0), ("2meg", 2e6), ("15f", 15e-15),
    ("1e-3", 1e-3), ("4.5E-3", 4.5e-3), ("10k", 1e4), ("-2m", -2e-3)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1.5x", "abc", "1..2"])
def test_spice_number_refuses(text):
    with pytest.raises(SystemExit):
        bench.spice_number(text)


# device sizes from the extracted netlist

def test_device_sizes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    sizes = bench.device_sizes(path, {"xxin_xmn1", "xxin_xmp1"})
    assert sizes["xxin_xmn1"] == ("nmos", pytest.approx(204), pytest.approx(1.5))
    assert sizes["xxin_xmp1"] == ("pmos", pytest.approx(240), pytest.approx(1.0))


def test_device_sizes_refuses_missing_and_garbled(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(SystemExit):
        bench.device_sizes(path, {"xxin_xmn1", "xxsum_xmn3"})
    path.write_text(NETLIST.replace("w=204u ", ""))
    with pytest.raises(SystemExit):
        bench.device_sizes(path, {"xxin_xmn1"})
    with pytest.raises(OSError):
        bench.device_sizes(tmp_path / "missing.spice", {"xxin_xmn1"})


# printed figures and the kit's mismatch

def test_printed_reads_names_and_values():
    log = "No. of Data Rows : 1\ngm_xxin_xmn1 = 2.5e-04\nout = 1.65\nvsup#branch = -4e-4\nv(out) = 1.6\n"
    assert bench.printed(log, r"gm_\w+") == {"gm_xxin_xmn1": 2.5e-4}
    assert bench.printed(log, r"v\(out\)") == {"v(out)": 1.6}
    assert "vsup#branch" not in bench.printed(log, r"[a-z0-9_.]+")


def kit(tmp_path, nmos="0.007", pmos="0.0045"):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    text = ""
    if nmos is not None:
        text += f".param sg13g2_hv_nmos_delvto_mm  = {nmos}\n"
    if pmos is not None:
        text += f".param sg13g2_hv_pmos_delvto_mm  = {pmos}\n"
    (models / "sg13g2_moshv_mismatch.lib").write_text(text)
    return tmp_path


def test_kit_avt(tmp_path):
    assert bench.kit_avt(kit(tmp_path)) == {"nmos": pytest.approx(7e-3), "pmos": pytest.approx(4.5e-3)}


def test_kit_avt_refuses_a_missing_device(tmp_path):
    with pytest.raises(SystemExit):
        bench.kit_avt(kit(tmp_path, pmos=None))


def test_spiceinit_needs_the_osdi_files(tmp_path):
    root = kit(tmp_path)
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    with pytest.raises(SystemExit):
        bench.spiceinit(root, [])
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir()
    (osdi / "psp103.osdi").write_text("")
    text = bench.spiceinit(root, ["optran 1 1 1 20n 4u 0"])
    assert f"osdi {osdi / 'psp103.osdi'}" in text.splitlines()
    assert text.splitlines()[-1] == "optran 1 1 1 20n 4u 0"
    spiceinit.write_text("* no models\n")
    with pytest.raises(SystemExit):
        bench.spiceinit(root, [])
