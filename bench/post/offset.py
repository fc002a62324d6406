import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "offset_points.txt"
    fields = path.read_text().split()
    if len(fields) != 6:
        raise SystemExit(f"offset: expected six numbers in {path.name}, found {len(fields)}")
    slope_in_a, slope_out_a, slope_in_b, slope_out_b, vin, vout = (float(field) for field in fields)

    check = measure.follower_check((slope_in_a, slope_out_a), (slope_in_b, slope_out_b), "offset")
    print(check.report)
    if check.refusal:
        print(check.refusal)
        return
    print(f"vos_mv = {(vout - vin) * 1e3:.4f}")


if __name__ == "__main__":
    main()
