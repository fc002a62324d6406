import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

EVENTS = ["ramp of 1 us", "ramp of 100 us", "ramp of 3 ms", "ramp stalled at 1.4 V", "dip to 1.0 V"]
SETTLED_US = 2
SLOPE_US = (99, 119)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dip = measure.read_wrdata(folder / f"startup_{len(EVENTS)}.txt")
    before = [float(np.interp(SLOPE_US[0] * 1e-6, dip["time"], dip[name])) for name in ("v(lowin)", "v(outlow)")]
    after = [float(np.interp(SLOPE_US[1] * 1e-6, dip["time"], dip[name])) for name in ("v(lowin)", "v(outlow)")]
    check = measure.follower_check(before, after, "start-up error")
    print(check.report)

    errors = []
    for index, event in enumerate(EVENTS, start=1):
        data = measure.read_wrdata(folder / f"startup_{index}.txt")
        time = data["time"]
        window = [(time[-1] - SETTLED_US * 1e-6, time[-1])]
        low = measure.follower_error_mv(time, data["v(lowin)"], data["v(outlow)"], window)
        high = measure.follower_error_mv(time, data["v(high)"], data["v(outhigh)"], window)
        print(f"{event}: {low:.3f} mV at a quarter of the supply, {high:.3f} mV at three quarters")
        errors += [low, high]

    if check.refusal:
        print(check.refusal)
        return
    print(f"err_max_mv = {measure.worst_of(errors, 'largest'):.4f}")


if __name__ == "__main__":
    main()
