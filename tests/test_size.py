import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from allrail import gmid, size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
INPUT = CASES / "allrail_input.spice"

# a small table that matches the case netlist
CASE_DEVICES = (
    size.Sized("allrail_input.spice", "xmn1", "nmos", 15, 18, 1.5, 10, "nmos input device"),
    size.Sized("allrail_input.spice", "xmp1", "pmos", 15, 18, 1.0, 24, "pmos input device"),
    size.Sized("allrail_input.spice", "xmn5", "nmos", 36, 5, 2.0, 2, "mirror device"),
    size.Fixed("allrail_input.spice", "xms1", "nmos", 2.0, 0.45, 1, "switch"),
)
CASE_CHAIN = size.Chain(input_device="xmn1", cc1_pf=1.1, cc2_pf=1.1, cgd_output_ff=65)


def run_case(**options):
    options.setdefault("netlists", CASES)
    return size.run(devices=CASE_DEVICES, chain=options.pop("chain", CASE_CHAIN), **options)


def corner_names():
    return [corner["name"] for corner in gmid.corners()]


def edited_case(tmp_path, old, new):
    text = INPUT.read_text()
    assert old in text
    (tmp_path / INPUT.name).write_text(text.replace(old, new, 1))
    return tmp_path


def write_limits(path, kit, process):
    path.write_text(f'kit = "{kit}"\n\n[[corner]]\nname = "probe"\nprocess = "{process}"\n'
                    f'vdd = 3.3\ntemp = 27\n')
    return path


# tables

def test_every_table_loads():
    for corner in gmid.corners():
        for kind in gmid.KINDS:
            for length in gmid.LENGTHS_UM[kind]:
                table = gmid.load(corner["name"], kind, length)
                assert table["vgs"][0] == pytest.approx(0.2)
                assert table["vgs"][-1] == pytest.approx(corner["vdd"])
                assert np.all(np.diff(table["id_w"]) > 0)


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.load("tt", "nmos", 1.5, root=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.density_for_gmid("tt", "nmos", 1.5, 18, root=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.gmid_at_density("tt", "pmos", 1, 0.1, root=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.load("tt", "nmos", 0.7)


def test_failed_run_raises(tmp_path):
    marker = gmid.failure_path("tt", "nmos", tmp_path)
    marker.parent.mkdir(parents=True)
    marker.write_text("ngspice exited with 1\n")
    gmid.write_table(gmid.table_path("tt", "nmos", 1.5, tmp_path), np.ones((3, len(gmid.COLUMNS))))
    with pytest.raises(gmid.TableError, match="failed"):
        gmid.load("tt", "nmos", 1.5, root=tmp_path)


def test_wrong_kit_fails(tmp_path):
    limits = write_limits(tmp_path / "nokit.limits.toml", "nokit", "tt")
    assert gmid.build(tmp_path / "gmid", limits) == 2
    with pytest.raises(gmid.TableError, match="failed"):
        gmid.load("probe", "pmos", 1, root=tmp_path / "gmid")


def test_ngspice_error_fails(tmp_path):
    assert gmid.ERROR_PATTERN.search("Error: no such vector @n.xl0.nsg13_hv_nmos[gm]")
    limits = write_limits(tmp_path / "zz.limits.toml", "ihp-sg13g2", "zz")
    assert gmid.build(tmp_path / "gmid", limits) == 2
    with pytest.raises(gmid.TableError, match="failed"):
        gmid.load("probe", "nmos", 1, root=tmp_path / "gmid")


def test_density_and_gmid_are_inverse():
    for corner in corner_names():
        for kind, length in (("nmos", 1.5), ("pmos", 1), ("nmos", 2)):
            for target in (5, 10, 15):
                density = gmid.density_for_gmid(corner, kind, length, target)
                assert gmid.gmid_at_density(corner, kind, length, density) == pytest.approx(target, rel=1e-9)
            for density in (0.05, 0.5, 5):
                target = gmid.gmid_at_density(corner, kind, length, density)
                assert gmid.density_for_gmid(corner, kind, length, target) == pytest.approx(density, rel=1e-9)


def test_interpolation_range():
    with pytest.raises(ValueError):
        gmid.density_for_gmid("tt", "nmos", 1.5, 60)
    with pytest.raises(ValueError):
        gmid.density_for_gmid("tt", "nmos", 1.5, 0.1)
    with pytest.raises(ValueError):
        gmid.gmid_at_density("tt", "pmos", 1, 1e6)


def test_gm_matches_current_slope():
    table = gmid.load("tt", "nmos", 1.5)
    slope = np.gradient(np.log(table["id_w"]), table["vgs"])
    assert np.allclose(slope[1:-1], table["gm_id"][1:-1], rtol=0.01)


# width check

def test_matching_netlist_passes():
    failures, ugf_mhz = run_case()
    assert failures == []
    assert ugf_mhz >= size.UGF_MIN_MHZ


def test_width_ten_percent_off_fails(tmp_path):
    folder = edited_case(tmp_path, "xmn1 out1 inp tail_n vss sg13_hv_nmos w=95.15u",
                         "xmn1 out1 inp tail_n vss sg13_hv_nmos w=104.665u")
    failures, _ = run_case(netlists=folder)
    assert len(failures) == 1
    assert "xmn1" in failures[0] and "+10.0%" in failures[0]


def test_width_within_tolerance_passes(tmp_path):
    folder = edited_case(tmp_path, "w=95.15u l=1.5u ng=10\nxmn2", "w=99.5u l=1.5u ng=10\nxmn2")
    failures, _ = run_case(netlists=folder)
    assert failures == []


@pytest.mark.parametrize("old, new, expected", [
    ("W=9.23U L=2U NG=2", "W=9.23U L=2.5U NG=2", "xmn5: netlist L"),
    ("W=9.23U L=2U NG=2", "W=9.23U L=2U NG=1", "xmn5: netlist ng"),
    ("xms1 bias_n", "xms9 bias_n", "xms1 is missing"),
    ("xmp1 out1 inp tail_p vdd sg13_hv_pmos", "xmp1 out1 inp tail_p vdd sg13_hv_nmos", "xmp1"),
])
def test_netlist_mismatch_fails(tmp_path, old, new, expected):
    failures, _ = run_case(netlists=edited_case(tmp_path, old, new))
    assert any(expected in failure for failure in failures)


def test_missing_table_fails_sizing(tmp_path):
    failures, ugf_mhz = run_case(tables=tmp_path)
    assert failures and ugf_mhz is None
    assert any("no gm/ID table" in failure for failure in failures)


# unity-gain frequency chain

def test_chain_fails_with_large_cc():
    chain = dataclasses.replace(CASE_CHAIN, cc1_pf=2.0, cc2_pf=2.0)
    steps, ugf_mhz = size.ugf_chain(chain, CASE_DEVICES, gmid.TABLES)
    assert ugf_mhz < size.UGF_MIN_MHZ
    failures, _ = run_case(chain=chain)
    assert any("below 11.5 MHz" in failure for failure in failures)


def test_chain_arithmetic():
    steps, ugf_mhz = size.ugf_chain(CASE_CHAIN, CASE_DEVICES, gmid.TABLES)
    device = next(item for item in CASE_DEVICES if item.instance == CASE_CHAIN.input_device)
    _, (width, _) = size.sized_width(device, gmid.TABLES)
    current = device.current_ua * 1e-6 * (398 / 300) / 1.123
    gm = current * gmid.gmid_at_density("ss_hot", device.kind, device.length_um, current / (width * 1e-6))
    cc = (CASE_CHAIN.cc1_pf + CASE_CHAIN.cc2_pf) * 1.10e-12 + CASE_CHAIN.cgd_output_ff * 1e-15
    assert ugf_mhz == pytest.approx(gm / (2 * math.pi * cc) * 0.95 * 0.87 / 1e6, rel=1e-9)
    assert len(steps) == 8


# netlist parser

def test_spice_values():
    assert size.spice_value("12u") == pytest.approx(12e-6)
    assert size.spice_value("1.5e-6") == pytest.approx(1.5e-6)
    assert size.spice_value("0.5U") == pytest.approx(0.5e-6)
    assert size.spice_value("12um") == pytest.approx(12e-6)
    assert size.spice_value("3Meg") == pytest.approx(3e6)
    assert size.spice_value("2") == 2
    with pytest.raises(ValueError):
        size.spice_value("{wn}")


def test_parser_reads_units_continuations_and_fingers():
    instances = size.read_netlist(CASES / "parser.spice")
    path = CASES / "parser.spice"

    def geometry(name, index=0):
        return size.instance_geometry(instances[name][index], path)

    assert geometry("xtop1") == pytest.approx((12, 0.5, 2))
    assert geometry("xm1") == pytest.approx((1.5, 1.5, 3))
    assert instances["xm1"][0].subckt == "cell"
    assert geometry("xm2") == pytest.approx((12, 2, 1))
    assert instances["xm2"][0].model == "sg13_hv_pmos"
    assert geometry("xsolo") == pytest.approx((3.2, 25.4, 1))
    assert len(instances["xm1"]) == 2
    assert "xm9" not in instances
    with pytest.raises(size.NetlistError, match="not a plain number"):
        geometry("xm3")
    with pytest.raises(size.NetlistError, match="m=2"):
        geometry("xm4")


def test_duplicate_instance_fails(tmp_path):
    device = size.Fixed("parser.spice", "xm1", "nmos", 1.5, 1.5, 3, "case")
    with pytest.raises(size.NetlistError, match="more than once"):
        size.find_instance(CASES, device, {})


# command line

def test_command_line_on_the_design():
    command = [sys.executable, "-m", "allrail.size"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "size check passed" in result.stdout


def test_command_line_fails_without_netlist(tmp_path):
    command = [sys.executable, "-m", "allrail.size", "--netlists", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "missing" in result.stdout
