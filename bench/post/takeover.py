import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

EDGE = 0.1


def first_crossing(level, value, threshold, rising):
    passed = value >= threshold if rising else value < threshold
    hits = np.flatnonzero(passed)
    if hits.size == 0 or hits[0] == 0:
        raise measure.MeasureError(f"no crossing of {threshold:.4g} inside the sweep")
    index = hits[0]
    fraction = (threshold - value[index - 1]) / (value[index] - value[index - 1])
    return float(level[index - 1] + fraction * (level[index] - level[index - 1]))


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "takeover_sweep.txt")
    level = data["v-sweep"]
    supply = level[-1]
    low, high = EDGE, supply - EDGE

    steered_share = data["steered"] / (data["steered"] + data["pmos_pair"])
    start = first_crossing(level, steered_share, 0.02, rising=True)
    finish = first_crossing(level, steered_share, 0.98, rising=True)

    above = level > low
    pmos_limit = first_crossing(level[above], data["pmos_tail_margin"][above], 0.0, rising=False)
    below = level < high
    nmos_limit = first_crossing(level[below][::-1], data["nmos_tail_margin"][below][::-1], 0.0, rising=False)

    print(f"nmos pair conducts above {nmos_limit:.3f} V, pmos pair below {pmos_limit:.3f} V")
    print(f"steering 2% at {start:.3f} V, 98% at {finish:.3f} V")
    margin = min(start - nmos_limit, pmos_limit - finish)

    # the steered current reaches the nmos pair through the tail mirror, whose ratio is taken
    # where the nmos pair has the whole tail
    inside = (level >= low) & (level <= high)
    tail = data["pmos_pair"] + data["steered"]
    ratio = float(np.interp(high, level, data["nmos_pair"] / data["steered"]))
    total = data["pmos_pair"] + data["nmos_pair"] / ratio
    departure = np.abs(total[inside] / tail[inside] - 1) * 100
    error = float(np.max(departure))
    print(f"tail mirror ratio {ratio:.4f}, largest departure at {level[inside][np.argmax(departure)]:.3f} V")

    print(f"margin_min_v = {margin:.4f}")
    print(f"mirror_ratio = {ratio:.4f}")
    print(f"sum_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
