import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

# event, run that holds it, end of its settled window in us (None for the end of the run)
EVENTS = [
    ("ramp of 1 us", 1, 40),
    ("ramp of 100 us", 2, None),
    ("ramp of 3 ms", 3, None),
    ("ramp stalled at 1.4 V", 4, None),
    ("dip to 1.0 V", 1, None),
]
RUNS = 4
SETTLED_US = 2
SLOPE_RUN = 1
SLOPE_US = (139, 159)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = {index: measure.read_wrdata(folder / f"startup_{index}.txt") for index in range(1, RUNS + 1)}

    dip = runs[SLOPE_RUN]
    before = [float(np.interp(SLOPE_US[0] * 1e-6, dip["time"], dip[name])) for name in ("v(lowin)", "v(outlow)")]
    after = [float(np.interp(SLOPE_US[1] * 1e-6, dip["time"], dip[name])) for name in ("v(lowin)", "v(outlow)")]
    check = measure.follower_check(before, after, "start-up error")
    print(check.report)

    errors = []
    for event, index, end_us in EVENTS:
        data = runs[index]
        time = data["time"]
        end = time[-1] if end_us is None else end_us * 1e-6
        window = [(end - SETTLED_US * 1e-6, end)]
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
