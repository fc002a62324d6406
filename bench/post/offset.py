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

    slope = measure.follower_slope(slope_in_a, slope_out_a, slope_in_b, slope_out_b)
    print(f"follower slope {slope:.5f} at {slope_in_a:.3f} V")
    if not measure.follows(slope):
        print("the output does not follow the input, so no offset is given")
        return
    print(f"vos_mv = {(vout - vin) * 1e3:.4f}")


if __name__ == "__main__":
    main()
