import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "chopoffset_points.txt"
    fields = path.read_text().split()
    if len(fields) != 7:
        raise SystemExit(f"chopoffset: expected seven numbers in {path.name}, found {len(fields)}")
    straight, crossed, straight_gate, crossed_gate, vdd, straight_loose, crossed_loose = (
        float(field) for field in fields)

    # the phase generator must have moved, straight high in the first point and crossed in the
    # second, and the follower must hold its output on the input in both
    try:
        measure.check_chopped(straight_gate, crossed_gate, vdd, straight_loose, crossed_loose)
    except measure.MeasureError as error:
        raise SystemExit(f"chopoffset: {error}") from None
    residual, alternating = measure.chopped_offset(straight, crossed)
    refinement = max(abs(straight - straight_loose), abs(crossed - crossed_loose))
    print(f"refinement_uv = {refinement * 1e6:.4f}")
    print(f"straight_mv = {straight * 1e3:.4f}")
    print(f"crossed_mv = {crossed * 1e3:.4f}")
    print(f"alternating_mv = {alternating * 1e3:.4f}")
    print(f"vos_uv = {residual * 1e6:.3f}")


if __name__ == "__main__":
    main()
