"""The project's own measurement of two SG13G2 layout rules on a GDS: latch-up LU.b and wide-metal spacing.

Layer numbers are the kit's own KLayout layer definitions, and the distances are its rule table's
values for LU_b, M1_e, M1_f, Mn_e, Mn_f and TM2_bR. The command exits 1 on any violation and 2 when
the check cannot run.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# (layer, datatype) of the drawing layers, as the kit's layers_def.drc reads them
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

LU_B = 20.0  # um, largest distance from any part of N+ Activ in the p-well to a substrate tie
CIRCLE_POINTS = 64

# (rule, metal, width above which a line is wide, least space, parallel run that must be exceeded), um
SPACING = [("M1.e", "M1", 0.3, 0.22, 1.0)]
SPACING += [(f"M{n}.e", f"M{n}", 0.39, 0.24, 1.0) for n in range(2, 6)]
SPACING += [(f"M{n}.f", f"M{n}", 10.0, 0.6, 10.0) for n in range(1, 6)]
SPACING += [("TM2.bR", "TM2", 5.0, 5.0, 50.0)]


class CheckError(Exception):
    """The check cannot run on this input."""


def load(path):
    """The Layout of a GDS with exactly one top cell; CheckError if it is missing, unreadable or empty."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, need exactly one")
    if tops[0].bbox().empty():
        raise CheckError(f"{path}: top cell {tops[0].name} has no shapes")
    return layout


def region(layout, layer):
    """All shapes of one layer in the top cell and below, flattened and merged."""
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def um(box, dbu):
    b = box.to_dtype(dbu)
    return f"({b.left:.3f},{b.bottom:.3f};{b.right:.3f},{b.top:.3f})"


def check_lu_b(layout):
    """LU.b: every part of N+ Activ outside NWell lies within 20 um of a contacted substrate tie.

    N+ Activ is Activ not pSD and not nSD:block; a tie is Activ in pSD with a Cont on it; both outside
    NWell and PWell:block (the kit's pwell). Distance is Euclidean: the ties grow by the Minkowski
    sum with a 64-gon inscribed in a circle of 20 um less 2 dbu, so everything the grown ties cover is
    truly within 20 um, and N+ within 20 um but farther than about 19.975 um may be flagged (at most
    25 nm too strict). What is left of N+ outside the grown ties is the violation.
    """
    dbu = layout.dbu
    pwell_out = region(layout, NWELL) + region(layout, PWELL_BLOCK)
    activ, psd = region(layout, ACTIV), region(layout, PSD)
    nplus = activ - psd - region(layout, NSD_BLOCK) - pwell_out
    ties = ((activ & psd) - pwell_out).interacting(region(layout, CONT))
    r = LU_B / dbu - 2
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(r * math.cos(i * step)), round(r * math.sin(i * step)))
                         for i in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return [f"LU.b: N+ Activ farther than {LU_B:g} um from a substrate tie at {um(p.bbox(), dbu)} um, "
            f"{p.area() * dbu * dbu:.3f} um2" for p in (nplus - reach).each()]


def check_spacing(layout):
    """Wide-metal spacing: M1.e, M2.e to M5.e, M1.f to M5.f and TM2.bR.

    A line is wide where the metal survives an opening (shrink then grow by half the width), so only
    parts strictly wider than the width count. The wide line's edges are the metal edges on the opened
    region's boundary. Each is checked against every metal edge (other lines and notches of its own)
    with projection metrics: a pair violates when the two edges face each other at less than the
    space and the projection of one onto the other (the parallel run) is strictly above the run.
    """
    dbu = layout.dbu
    found = []
    for rule, metal, width, space, run in SPACING:
        lines = region(layout, METALS[metal])
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        wide_edges = lines.edges() & wide.edges()
        pairs = wide_edges.separation_check(lines.edges(), round(space / dbu), False, db.Metrics.Projection,
                                            None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            a, b = pair.first, pair.second
            run_um = min(a.length(), b.length()) * dbu
            found.append(f"{rule}: {metal} space {pair.distance() * dbu:.3f} um < {space:g} um beside a line "
                         f"wider than {width:g} um over a run of {run_um:.3f} um > {run:g} um at "
                         f"{um(pair.bbox(), dbu)} um")
    return list(dict.fromkeys(found))  # two wide lines find their pair twice, once from each side


def check(path):
    """All violations of the GDS at path; CheckError if it cannot be checked."""
    layout = load(path)
    return layout.top_cell().name, check_lu_b(layout) + check_spacing(layout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python layout/rules.py GDS", file=sys.stderr)
        return 2
    try:
        name, violations = check(argv[0])
    except CheckError as error:
        print(f"RULES ERROR: {error}")
        return 2
    for line in violations:
        print(line)
    verdict = "FAIL" if violations else "PASS"
    print(f"RULES {verdict}: {len(violations)} violations of LU.b and wide-metal spacing in {argv[0]} "
          f"(top cell {name})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
