import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

EVENTS = ["ramp of 1 us", "ramp of 100 us", "ramp of 3 ms", "ramp stalled at 1.4 V", "dip to 1.0 V"]
SETTLED_US = 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = (folder / "startup_slope.txt").read_text().split()
    if len(fields) != 4:
        raise SystemExit(f"startup: expected four numbers in startup_slope.txt, found {len(fields)}")
    slope = measure.follower_slope(*(float(field) for field in fields))
    print(f"follower slope {slope:.5f} at {float(fields[0]):.3f} V")

    errors = []
    for index, event in enumerate(EVENTS, start=1):
        data = measure.read_wrdata(folder / f"startup_{index}.txt")
        time = data["time"]
        window = [(time[-1] - SETTLED_US * 1e-6, time[-1])]
        low = measure.follower_error_mv(time, data["v(lowin)"], data["v(outlow)"], window)
        high = measure.follower_error_mv(time, data["v(high)"], data["v(outhigh)"], window)
        print(f"{event}: {low:.3f} mV at a quarter of the supply, {high:.3f} mV at three quarters")
        errors += [low, high]

    if not measure.follows(slope):
        print("the output does not follow the input, so no start-up error is given")
        return
    print(f"err_max_mv = {measure.worst_of(errors, 'largest'):.4f}")


if __name__ == "__main__":
    main()
