import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import allrail_core as core  # noqa: E402


def mos(name, drain, gate, source, w, ng, model="sg13_hv_nmos", l=1.0):
    body = "vss" if model == "sg13_hv_nmos" else "vdd"
    return core.Device(name, model, [drain, gate, source, body], w, l, ng)


def fingers_by_drain(transistor, source):
    counts = {}
    for left, right in zip(transistor.strips, transistor.strips[1:]):
        assert source in (left, right) and left != right
        drain = right if left == source else left
        counts[drain] = counts.get(drain, 0) + 1
    return counts


def test_abba_keeps_counts():
    assert core.abba(2, 2) == list("ABBA")
    for count_a, count_b in ((1, 1), (3, 2), (5, 5), (2, 7)):
        order = core.abba(count_a, count_b)
        assert order.count("A") == count_a and order.count("B") == count_b


@pytest.mark.parametrize("fingers_a, fingers_b", [(4, 4), (10, 10), (5, 4), (4, 5), (5, 5), (1, 1)])
def test_interdigitated_fingers(fingers_a, fingers_b):
    first = mos("a", "da", "g", "s", 2.0 * fingers_a, fingers_a)
    second = mos("b", "db", "g", "s", 2.0 * fingers_b, fingers_b)
    transistor = core.interdigitated(first, second)
    assert fingers_by_drain(transistor, "s") == {"da": fingers_a, "db": fingers_b}
    assert transistor.counts == {"a": fingers_a, "b": fingers_b}


def test_interdigitated_needs_one_gate():
    with pytest.raises(ValueError):
        core.interdigitated(mos("a", "da", "g", "s", 8, 4), mos("b", "db", "other", "s", 8, 4))


@pytest.mark.parametrize("fingers", [25, 30])
def test_quad_centroids(fingers):
    first = mos("a", "da", "ga", "s", 8.0 * fingers, fingers)
    second = mos("b", "db", "gb", "s", 8.0 * fingers, fingers)
    lower, upper = core.quad(first, second)
    centroid = {"ga": [0.0, 0.0, 0], "gb": [0.0, 0.0, 0]}
    for height, row in enumerate((lower, upper)):
        position = 0
        for transistor in row:
            for _ in range(transistor.fingers):
                if transistor.gate in centroid:
                    entry = centroid[transistor.gate]
                    entry[0] += position
                    entry[1] += height
                    entry[2] += 1
                position += 1
            if transistor.gate in centroid:
                assert fingers_by_drain(transistor, "s") == {"da" if transistor.gate == "ga" else "db": transistor.fingers}
    (x_a, y_a, count_a), (x_b, y_b, count_b) = centroid["ga"], centroid["gb"]
    assert count_a == count_b == fingers
    assert x_a / count_a == pytest.approx(x_b / count_b)
    assert abs(y_a / count_a - y_b / count_b) <= (fingers % 2) / fingers + 1e-9


def test_project_floorplan_draws_every_device():
    ports, devices = core.read_devices()
    nmos, pmos, capacitors, resistors = core.floorplan(devices)
    core.check_drawn(devices, nmos + pmos, capacitors, resistors)
    assert len(ports) == 16


def test_chopper_switches_alternate_in_one_row():
    ports, devices = core.read_devices()
    nmos, pmos, capacitors, resistors = core.floorplan(devices)
    for kind, rows in (("n", nmos), ("p", pmos)):
        names = [f"xch.xm{kind}{name}" for name in ("s1", "c1", "s2", "c2")]
        row = next(row for row in rows if any(names[0] in transistor.counts for transistor in row.transistors))
        first = next(index for index, transistor in enumerate(row.transistors) if names[0] in transistor.counts)
        switches = row.transistors[first:first + 4]
        assert [list(transistor.counts) for transistor in switches] == [[name] for name in names]
        assert len({(transistor.finger, transistor.length, transistor.fingers) for transistor in switches}) == 1


def test_check_drawn_finds_a_missing_half():
    ports, devices = core.read_devices()
    nmos, pmos, capacitors, resistors = core.floorplan(devices)
    del nmos[0].transistors[1]
    with pytest.raises(ValueError, match="drawn"):
        core.check_drawn(devices, nmos + pmos, capacitors, resistors)


def test_micron_values():
    assert core.micron("37.2u") == pytest.approx(37.2)
    assert core.micron("0.3u") == pytest.approx(0.3)
    with pytest.raises(ValueError):
        core.micron("3x")
