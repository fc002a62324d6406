import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def settled_windows(time, flag):
    inside = flag > 0.5
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    starts = [time[index + 1] for index in edges if not inside[index]]
    stops = [time[index] for index in edges if inside[index]]
    if len(starts) != len(stops) or not starts:
        raise measure.MeasureError("the settled-window flag does not open and close in pairs")
    return list(zip(starts, stops))


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "buffer_wave.txt")
    time = data["time"]
    windows = settled_windows(time, data["settled"])
    if len(windows) != 19:
        raise SystemExit(f"buffer: expected 19 settled windows, found {len(windows)}")

    errors = [measure.follower_error_mv(time, data["input"], data["output"], [window]) for window in windows]
    for (start, stop), error in zip(windows, errors):
        level = np.interp(stop, time, data["input"])
        print(f"{start * 1e6:6.2f} to {stop * 1e6:6.2f} us at {level:.3f} V: {error:.3f} mV")
    print(f"err_max_mv = {measure.worst_of(errors, 'largest'):.4f}")


if __name__ == "__main__":
    main()
