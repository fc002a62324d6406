import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import edges, measure

CLOCK_S = 250e-9
HALF_CLOCKS = 4
JUDGED = 4
SETTLED_V = 0.1e-3


def settled_from(time, error, start, stop, level):
    """First moment after which error stays within SETTLED_V of level up to stop."""
    inside = (time >= start) & (time <= stop)
    away = np.flatnonzero(np.abs(error[inside] - level) > SETTLED_V)
    if away.size == 0:
        return start
    times = time[inside]
    if away[-1] + 1 >= times.size:
        raise measure.MeasureError(f"the output is not settled at {stop * 1e6:.3f} us")
    return float(times[away[-1] + 1])


def main():
    data = edges.load(Path(os.environ["SIGNOFF_DIR"]) / "cosim.txt",
                      ["error", "v(phase)", "v(chop_on)", "v(sample)", "v(xdut.straight)",
                       "v(xdut.crossed)", "v(vdd)", "v(vdd_logic)"])
    time, error = data["time"], data["error"]
    logic = float(np.median(data["v(vdd_logic)"]))
    supply = float(np.median(data["v(vdd)"]))

    # half-periods run from chop_on's rise and between the rtl's phase edges
    starts = edges.crossings(time, data["v(chop_on)"], logic / 2, "rising")
    if starts.size != 1:
        sys.exit(f"cosim: chop_on rose {starts.size} times, expected once")
    toggles = np.sort(np.concatenate([edges.crossings(time, data["v(phase)"], logic / 2, way)
                                      for way in edges.DIRECTIONS]))
    bounds = np.concatenate((starts, toggles))
    halves = np.diff(bounds)
    print("half-periods, us: " + " ".join(f"{half * 1e6:.4f}" for half in halves))
    if halves.size < JUDGED + 2 or np.any(np.abs(halves - HALF_CLOCKS * CLOCK_S) > 2e-9):
        sys.exit(f"cosim: expected at least {JUDGED + 2} half-periods of {HALF_CLOCKS} clocks")
    judged = list(zip(bounds[-JUDGED - 1:-1], bounds[-JUDGED:]))

    # the adc's view: one strobe a half-period, in its last clock, ending half a clock before the
    # phase edge
    rises = edges.crossings(time, data["v(sample)"], logic / 2, "rising")
    falls = edges.crossings(time, data["v(sample)"], logic / 2, "falling")
    gates = np.sort(np.concatenate([edges.crossings(time, data[name], supply / 2, way)
                                    for name in ("v(xdut.straight)", "v(xdut.crossed)")
                                    for way in edges.DIRECTIONS]))
    strobe_errors = 0
    quarters, settle, margins, gate_holds, output_holds = [], [], [], [], []
    for start, stop in judged:
        quarter = measure.mean_over(time, error, stop - (stop - start) / 4, stop)
        quarters.append(quarter)
        settle.append(measure.settling_error(time - start, error, stop - start, 0, [quarter]))

        rise = rises[(rises > start) & (rises < stop)]
        fall = falls[(falls > start) & (falls < stop + CLOCK_S / 2)]
        if rise.size != 1 or fall.size != 1 or abs(fall[0] - rise[0] - CLOCK_S) > 2e-9 \
                or abs(stop - fall[0] - CLOCK_S / 2) > 5e-9:
            strobe_errors += 1
            continue
        margins.append(rise[0] - settled_from(time, error, start, stop, quarter))
        moved = gates[gates > fall[0] - CLOCK_S / 2]
        left = time[(time > fall[0] - CLOCK_S / 2) & (np.abs(error - quarter) > SETTLED_V)]
        if moved.size == 0 or left.size == 0:
            sys.exit(f"cosim: neither the chopper nor the output moved after the strobe at {fall[0] * 1e6:.3f} us")
        gate_holds.append(moved[0] - fall[0])
        output_holds.append(left[0] - fall[0])

    print(f"strobe_errors = {strobe_errors}")
    if not margins:
        sys.exit("cosim: no half-period has its sample strobe in its last clock")
    residual = measure.pair_mean(quarters)
    alternating = abs(np.mean(quarters[0::2]) - np.mean(quarters[1::2])) / 2
    print("quarter means, mV: " + " ".join(f"{value * 1e3:.4f}" for value in quarters))
    print(f"chop_khz = {1e-3 / (2 * float(np.mean(halves))):.3f}")
    print(f"residual_uv = {residual * 1e6:.3f}")
    print(f"residual_abs_uv = {abs(residual) * 1e6:.3f}")
    print(f"alternating_uv = {alternating * 1e6:.3f}")
    print(f"settle_mv = {max(settle) * 1e3:.4f}")
    print(f"sample_margin_ns = {min(margins) * 1e9:.2f}")
    print(f"gate_hold_ns = {min(gate_holds) * 1e9:.3f}")
    print(f"sample_hold_ns = {min(output_holds) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cosim: {error}")
