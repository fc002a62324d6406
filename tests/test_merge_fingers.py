from pathlib import Path

import pytest

from layout.merge_fingers import MergeError, main, merge, schematic_names

CASES = Path(__file__).resolve().parent / "cases" / "merge"
EXTRACTED = CASES / "fingers.spice"
SCHEMATIC = CASES / "pair_schematic.spice"


def names():
    return schematic_names("pair", [SCHEMATIC])


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xxh_")]


def value(fields, name):
    return next(field.split("=")[1] for field in fields if field.startswith(name + "="))


def test_fingers_of_one_device_add_up_in_either_orientation():
    merged = devices(merge(EXTRACTED.read_text(), names()))
    assert len(merged) == 2
    first = merged[0]
    assert first[:6] == ["Xxh_xm1", "a", "g", "vss", "vss", "sg13_hv_nmos"]
    assert value(first, "w") == "16u" and value(first, "ng") == "2" and value(first, "l") == "1u"
    # the second finger has its drain on vss, so its source values count as drain values
    assert value(first, "ad") == "3.52p" and value(first, "as") == "2.52p"
    assert value(first, "pd") == "17.38u" and value(first, "ps") == "13.38u"
    assert value(first, "pre_layout") == "0"


def test_other_lengths_stay_apart_and_dummies_go():
    merged = devices(merge(EXTRACTED.read_text(), names()))
    assert merged[1][:6] == ["Xxh_xm2", "b", "g", "vss", "vss", "sg13_hv_nmos"]
    assert value(merged[1], "w") == "4u" and value(merged[1], "l") == "2u"
    assert not any(fields[1] == fields[2] == fields[3] == fields[4] for fields in merged)


def test_capacitors_and_wires_are_kept():
    text = merge(EXTRACTED.read_text(), names())
    assert "X4 a b cap_cmim l=10u w=10u" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends pair"


def test_a_finger_or_device_without_a_partner_fails():
    extra = EXTRACTED.read_text().replace(
        "Cw0", "X9 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=8u l=1u\nCw0")
    with pytest.raises(MergeError, match="no schematic device"):
        merge(extra, names())
    lost = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X2 "))
    with pytest.raises(MergeError, match="xh_xm2"):
        merge(lost, names())


def test_garbled_input_fails():
    with pytest.raises(MergeError):
        merge("X0 a g vss vss sg13_hv_nmos w=8u l=1u\n", names())
    with pytest.raises(MergeError):
        merge(".subckt c a g\nX0 a g vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=8x l=1u\n.ends\n", names())
    with pytest.raises(MergeError):
        merge(".subckt c a g\nX0 a g vss vss sg13_hv_nmos w=8u l=1u\n.ends\n", names())
    with pytest.raises(MergeError):
        schematic_names("missing_cell", [SCHEMATIC])


def test_missing_file_fails(tmp_path):
    arguments = ["--top", "pair", "--schematic", str(SCHEMATIC)]
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")] + arguments) == 2
    assert not (tmp_path / "out.spice").exists()
    assert main([str(EXTRACTED), str(tmp_path / "out.spice"), "--top", "pair",
                 "--schematic", str(tmp_path / "none.spice")]) == 2
