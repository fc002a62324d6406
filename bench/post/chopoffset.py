import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "chopoffset_points.txt"
    fields = path.read_text().split()
    if len(fields) != 11:
        raise SystemExit(f"chopoffset: expected eleven numbers in {path.name}, found {len(fields)}")
    (slope_in_a, slope_out_a, slope_in_b, slope_out_b, straight, crossed, straight_gate, crossed_gate, vdd,
     straight_loose, crossed_loose) = (float(field) for field in fields)

    # the phase generator must have moved: straight high in the first point, crossed in the second
    measure.check_phases(straight_gate, crossed_gate, vdd)
    check = measure.follower_check((slope_in_a, slope_out_a), (slope_in_b, slope_out_b), "chopoffset")
    print(check.report)
    if check.refusal:
        print(check.refusal)
        return
    residual, alternating = measure.chopped_offset(straight, crossed)
    refinement = max(abs(straight - straight_loose), abs(crossed - crossed_loose))
    print(f"refinement_uv = {refinement * 1e6:.4f}")
    print(f"straight_mv = {straight * 1e3:.4f}")
    print(f"crossed_mv = {crossed * 1e3:.4f}")
    print(f"alternating_mv = {alternating * 1e3:.4f}")
    print(f"vos_uv = {residual * 1e6:.3f}")


if __name__ == "__main__":
    main()
