"""Writes the small GDS cases of layout/rules.py: python tests/cases/rules/make_cases.py [FOLDER].

Each case is written twice, NAME_fwd.gds with its shapes in the listed order and NAME_rev.gds in the
reverse order. CASES maps each name to the rule it must break (None: it must pass) and its shapes,
rectangles (layer, datatype, x1, y1, x2, y2) in um; a shape whose layer is "sub" is placed in a
subcell placed at (5, 0), to check that the rules see through the hierarchy.
"""
import sys
from pathlib import Path

import gdstk

ACTIV, CONT, NSD, PSD, NWELL = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def rect(layer, x1, y1, x2, y2):
    return (layer, x1, y1, x2, y2)


def tie(x=0.0, y=0.0, cont=True):
    """A 2 um square substrate tie at (x, y) with one contact."""
    shapes = [rect(ACTIV, x, y, x + 2, y + 2), rect(PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)]
    return shapes + ([rect(CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08)] if cont else [])


def nplus(x1, y1, x2, y2):
    """N+ Activ with its nSD."""
    return [rect(ACTIV, x1, y1, x2, y2), rect(NSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def pair(layer, wide, space, run, narrow=0.2, wide_len=None):
    """A line `wide` um wide and `wide_len` (default run) long, a `narrow` line `space` above it
    over `run` um, starting at the same x."""
    return [rect(layer, 0, 0, wide_len or run, wide), rect(layer, 0, wide + space, run, wide + space + narrow)]


CASES = {
    # LU.b: tie edge at x = 2, so N+ starting at x = 27 is 25 um away
    "lub_fail_25um": ("LU.b", tie() + nplus(27, 0, 29, 2)),
    "lub_pass_15um": (None, tie() + nplus(17, 0, 19, 2)),
    "lub_fail_far_end": ("LU.b", tie() + nplus(12, 0, 40, 2)),
    "lub_pass_in_nwell": (None, tie() + nplus(27, 0, 29, 2) + [rect(NWELL, 25, -3, 31, 5)]),
    "lub_fail_no_cont": ("LU.b", tie(cont=False) + nplus(17, 0, 19, 2)),
    # diagonal from the tie's corner (2, 2) to the far corner of a small N+: 14.5 um in x and y is
    # 20.5 um (Euclidean; a square sizing would pass it), 13.5 um is 19.1 um (Manhattan would fail it)
    "lub_fail_diagonal": ("LU.b", tie() + nplus(16, 16, 16.5, 16.5)),
    "lub_pass_diagonal": (None, tie() + nplus(15, 15, 15.5, 15.5)),
    # the tie drawn at x = -5 in a subcell placed at x = +5
    "lub_pass_tie_in_subcell": (None, [("sub", s) for s in tie(x=-5)] + nplus(17, 0, 19, 2)),
    # Metal1: wide above 0.3 um, 0.22 um over a run above 1 um
    "m1_fail_0p20": ("M1.e", pair(M1, 0.8, 0.20, 1.5)),
    "m1_pass_0p23": (None, pair(M1, 0.8, 0.23, 1.5)),
    "m1_pass_narrow_pair": (None, pair(M1, 0.16, 0.18, 5.0, narrow=0.16)),
    "m1_pass_width_0p30": (None, pair(M1, 0.30, 0.20, 5.0)),
    "m1_fail_width_0p31": ("M1.e", pair(M1, 0.31, 0.20, 5.0)),
    "m1_pass_run_1p0": (None, pair(M1, 0.8, 0.20, 1.0)),
    "m1_fail_run_1p01": ("M1.e", pair(M1, 0.8, 0.20, 1.01)),
    "m1_fail_10um": ("M1.f", pair(M1, 12, 0.5, 12, narrow=1)),
    "m1_fail_notch": ("M1.e", [rect(M1, 0, 0, 3, 0.8), rect(M1, 0, 0.8, 0.8, 3), rect(M1, 1.0, 0.8, 1.8, 3)]),
    "m1_pass_jog": (None, [rect(M1, 0, 0, 5, 0.8), rect(M1, 0, 1.0, 0.9, 1.25), rect(M1, 0.9, 1.05, 5, 1.25)]),
    # Metal2 to Metal5: wide above 0.39 um, 0.24 um over a run above 1 um; 0.6 um above 10 um and 10 um
    "m2_fail_0p22": ("M2.e", pair(M2, 0.8, 0.22, 1.5)),
    "m2_pass_0p25": (None, pair(M2, 0.8, 0.25, 1.5)),
    "m2_pass_short_run": (None, pair(M2, 0.8, 0.22, 0.8, wide_len=5)),  # 0.22: M2.b's 0.21 holds
    "m2_fail_10um": ("M2.f", pair(M2, 12, 0.5, 12, narrow=1)),
    "m2_pass_10um": (None, pair(M2, 12, 0.65, 12, narrow=1)),
    "m2_pass_10um_run_9": (None, pair(M2, 12, 0.5, 9, narrow=1, wide_len=12)),
    "m3_fail_0p22": ("M3.e", pair(M3, 0.8, 0.22, 1.5)),
    "m4_fail_0p22": ("M4.e", pair(M4, 0.8, 0.22, 1.5)),
    "m5_fail_0p22": ("M5.e", pair(M5, 0.8, 0.22, 1.5)),
    "m5_pass_0p25": (None, pair(M5, 0.8, 0.25, 1.5)),
    # TopMetal2: wide above 5 um, 5 um over a run above 50 um
    "tm2_fail_4um": ("TM2.bR", pair(TM2, 6, 4, 60, narrow=3)),
    "tm2_pass_5p2um": (None, pair(TM2, 6, 5.2, 60, narrow=3)),
    "tm2_pass_run_40": (None, pair(TM2, 6, 4, 40, narrow=3, wide_len=60)),
}


def write_case(folder, name, shapes, reverse):
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top, sub = lib.new_cell(name), None
    for shape in reversed(shapes) if reverse else shapes:
        cell = top
        if shape[0] == "sub":
            sub = sub or lib.new_cell(name + "_sub")
            cell, shape = sub, shape[1]
        (layer, datatype), x1, y1, x2, y2 = shape
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    if sub:
        top.add(gdstk.Reference(sub, (5, 0)))
    path = Path(folder) / f"{name}_{'rev' if reverse else 'fwd'}.gds"
    lib.write_gds(path)
    return path


def write_all(folder):
    """Writes every case in both orders; returns {path: expected rule or None}."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {write_case(folder, name, shapes, reverse): rule
            for name, (rule, shapes) in CASES.items() for reverse in (False, True)}


if __name__ == "__main__":
    written = write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    print(f"wrote {len(written)} cases")
