import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import edges, measure

SHIFTERS = ("fast", "phase")

# settled windows before each input edge (0.5, 1.5, 2.5 and 3.5 us) and at the end, in us
LOW_US = [(0.3, 0.45), (2.3, 2.45), (4.3, 4.45)]
HIGH_US = [(1.3, 1.45), (3.3, 3.45)]

# two periods at 500 kHz, each from a settled low to the next
PERIODS_US = [(0.45, 2.45), (2.45, 4.45)]


def microseconds(windows):
    return [(start * 1e-6, stop * 1e-6) for start, stop in windows]


def main():
    vectors = ["v(vdd)", "v(vdd_logic)"]
    for name in SHIFTERS:
        vectors += [f"v(in_{name})", f"v(out_{name})", f"i(vshift_{name})"]
    data = edges.load(Path(os.environ["SIGNOFF_DIR"]) / "levelshift.txt", vectors)
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    vdd_logic = float(np.median(data["v(vdd_logic)"]))

    swings, idles, means = [], [], []
    for name in SHIFTERS:
        out = data[f"v(out_{name})"]
        highs = edges.levels(time, out, microseconds(HIGH_US))
        lows = edges.levels(time, out, microseconds(LOW_US))
        swing = edges.swing_pct(highs, lows, vdd)
        branch = data[f"i(vshift_{name})"]
        idle = max(edges.delivered_current(time, branch, start, stop) for start, stop in microseconds(LOW_US + HIGH_US))
        mean = max(edges.delivered_charge(time, branch, start, stop) / (stop - start)
                   for start, stop in microseconds(PERIODS_US))
        print(f"{name}: high {highs.min():.4f} V, low {lows.max():.4f} V, swing {swing:.2f} %, "
              f"idle {idle * 1e9:.4f} nA, {mean * 1e6:.4f} uA at 500 kHz")
        swings.append(swing)
        idles.append(idle)
        means.append(mean)

    print(f"swing_pct = {measure.worst_of(swings, 'smallest'):.3f}")
    print(f"idle_na = {measure.worst_of(idles, 'largest') * 1e9:.4f}")
    print(f"i_500k_ua = {measure.worst_of(means, 'largest') * 1e6:.4f}")

    rises, falls = [], []
    for name in SHIFTERS:
        args = (time, data[f"v(in_{name})"], data[f"v(out_{name})"], vdd_logic / 2, vdd / 2)
        rise = edges.delays(*args, "rising")
        fall = edges.delays(*args, "falling")
        print(f"{name}: rise {', '.join(f'{value * 1e9:.3f}' for value in rise)} ns, "
              f"fall {', '.join(f'{value * 1e9:.3f}' for value in fall)} ns")
        rises += list(rise)
        falls += list(fall)

    print(f"rise_ns = {measure.worst_of(rises, 'largest') * 1e9:.4f}")
    print(f"fall_ns = {measure.worst_of(falls, 'largest') * 1e9:.4f}")
    print(f"delay_ns = {measure.worst_of(rises + falls, 'largest') * 1e9:.4f}")


if __name__ == "__main__":
    main()
