from pathlib import Path

import pytest

from layout.merge_fingers import MergeError, main, merge

CASE = Path(__file__).resolve().parent / "cases" / "merge" / "fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def value(fields, name):
    return next(field.split("=")[1] for field in fields if field.startswith(name + "="))


def test_fingers_of_one_device_add_up_in_either_orientation():
    merged = devices(merge(CASE.read_text()))
    assert len(merged) == 2
    first = merged[0]
    assert first[1:6] == ["a", "g", "vss", "vss", "sg13_hv_nmos"]
    assert value(first, "w") == "16u" and value(first, "ng") == "2" and value(first, "l") == "1u"
    # the second finger has its drain on vss, so its source values count as drain values
    assert value(first, "ad") == "3.52p" and value(first, "as") == "2.52p"
    assert value(first, "pd") == "17.38u" and value(first, "ps") == "13.38u"
    assert value(first, "pre_layout") == "0"


def test_other_lengths_stay_apart_and_dummies_go():
    merged = devices(merge(CASE.read_text()))
    assert merged[1][1:6] == ["b", "g", "vss", "vss", "sg13_hv_nmos"]
    assert value(merged[1], "w") == "4u" and value(merged[1], "l") == "2u"
    assert not any(fields[1] == fields[2] == fields[3] == fields[4] for fields in merged)


def test_capacitors_and_wires_are_kept():
    text = merge(CASE.read_text())
    assert "X4 a b cap_cmim l=10u w=10u" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends pair"


def test_garbled_input_fails(tmp_path):
    with pytest.raises(MergeError):
        merge("X0 a g vss vss sg13_hv_nmos w=8u l=1u\n")
    with pytest.raises(MergeError):
        merge(".subckt c a g\nX0 a g vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=8x l=1u\n.ends\n")
    with pytest.raises(MergeError):
        merge(".subckt c a g\nX0 a g vss vss sg13_hv_nmos w=8u l=1u\n.ends\n")
    with pytest.raises(MergeError):
        merge(".subckt c a g\nCw0 a g 1e-15\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
