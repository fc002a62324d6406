import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

LEVEL_WINDOWS = [(30e-6, 40e-6), (60e-6, 70e-6), (90e-6, 100e-6)]
SLOPE_TIMES = [114.5e-6, 129.5e-6]


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "current_wave.txt")
    time = data["time"]
    currents = [measure.mean_over(time, data["supply_current"], start, stop) for start, stop in LEVEL_WINDOWS]
    for (start, stop), current in zip(LEVEL_WINDOWS, currents):
        level = np.interp(stop, time, data["input"])
        print(f"input {level:.3f} V: {current * 1e6:.2f} uA")

    inputs = [float(np.interp(moment, time, data["input"])) for moment in SLOPE_TIMES]
    outputs = [float(np.interp(moment, time, data["output"])) for moment in SLOPE_TIMES]
    check = measure.follower_check((inputs[0], outputs[0]), (inputs[1], outputs[1]), "current")
    print(check.report)
    if check.refusal:
        print(check.refusal)
        return
    print(f"idd_ua = {measure.worst_of(currents, 'largest') * 1e6:.3f}")


if __name__ == "__main__":
    main()
