import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure, phases

# the deck's edges: phase at 1 us to 5 us with chop high, then chop low at 5.5 us
HANDOVER_TIMES = [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 5.5e-6]
HANDOVER_SLACK = 100e-9
CHOPPING = (0.9e-6, 4.9e-6)
QUIET = [(0.2e-6, 0.45e-6), (1.6e-6, 1.95e-6), (2.6e-6, 2.95e-6), (6.5e-6, 6.95e-6)]
HELD = [(0.05e-6, 0.5e-6), (5.8e-6, 8.5e-6)]


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "phasegen_wave.txt")
    time = data["time"]
    supply = float(np.median(data["supply"]))
    outputs = [data[name] for name in ("straight", "straight_b", "crossed", "crossed_b")]

    found = phases.handovers(time, *outputs, supply)
    for handover in found:
        print(f"{handover.time * 1e6:.3f} us {handover.leaving} to {handover.entering}: "
              f"gap {handover.gap * 1e9:.3f} ns")
    moments = [handover.time for handover in found]
    if len(moments) != len(HANDOVER_TIMES) or any(
            abs(moment - expected) > HANDOVER_SLACK for moment, expected in zip(moments, HANDOVER_TIMES)):
        sys.exit(f"handovers at {[round(moment * 1e6, 3) for moment in moments]} us, "
                 f"expected near {[moment * 1e6 for moment in HANDOVER_TIMES]} us")
    gaps = [handover.gap for handover in found]

    skews = (phases.complement_skews(time, outputs[0], outputs[1], supply)
             + phases.complement_skews(time, outputs[2], outputs[3], supply))

    targets = [supply, 0.0, 0.0, supply]
    held = [phases.level_error(time, output, target, start, stop)
            for start, stop in HELD for output, target in zip(outputs, targets)]

    current = measure.mean_over(time, data["supply_current"], *CHOPPING)
    quiet = [measure.mean_over(time, data["supply_current"], start, stop) for start, stop in QUIET]

    print(f"gap_min_ns = {measure.worst_of(gaps, 'smallest') * 1e9:.4f}")
    print(f"gap_max_ns = {measure.worst_of(gaps, 'largest') * 1e9:.4f}")
    print(f"skew_max_ns = {measure.worst_of(np.abs(skews), 'largest') * 1e9:.4f}")
    print(f"held_error_v = {measure.worst_of(held, 'largest'):.4g}")
    print(f"idd_ua = {current * 1e6:.4f}")
    print(f"idd_static_na = {measure.worst_of(quiet, 'largest') * 1e9:.4f}")


if __name__ == "__main__":
    main()
