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

    pmos_full = float(np.interp(low, level, data["pmos_alone"]))
    above = level > low
    pmos_limit = first_crossing(level[above], data["pmos_alone"][above], 0.98 * pmos_full, rising=False)
    nmos_full = float(np.interp(high, level, data["nmos_alone"]))
    below = level < high
    reversed_level = level[below][::-1]
    nmos_limit = first_crossing(reversed_level, data["nmos_alone"][below][::-1], 0.98 * nmos_full, rising=False)

    print(f"nmos pair conducts above {nmos_limit:.3f} V, pmos pair below {pmos_limit:.3f} V")
    print(f"steering 2% at {start:.3f} V, 98% at {finish:.3f} V")
    margin = min(start - nmos_limit, pmos_limit - finish)

    inside = (level >= low) & (level <= high)
    pmos_end = float(np.interp(low, level, data["pmos_pair"]))
    nmos_end = float(np.interp(high, level, data["nmos_pair"]))
    total = data["pmos_pair"][inside] + data["nmos_pair"][inside] * pmos_end / nmos_end
    error = float(np.max(np.abs(total / pmos_end - 1))) * 100
    print(f"nmos pair current scaled by {pmos_end / nmos_end:.4f} to the pmos pair's")

    print(f"margin_min_v = {margin:.4f}")
    print(f"sum_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
