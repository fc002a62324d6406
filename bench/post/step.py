import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

STEP_TIME = 0.5e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = sorted(folder.glob("step_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(paths) != 12:
        raise SystemExit(f"step: expected 12 runs, found {len(paths)}")

    overshoots = []
    for path in paths:
        data = measure.read_wrdata(path)
        time = data["time"]
        settled_from = time[-1] - (time[-1] - STEP_TIME) / 5
        overshoot = measure.step_overshoot_pct(time, data["v(out)"], STEP_TIME, settled_from)
        overshoots.append(overshoot)
        print(f"step from {data['v(src)'][0]:.3f} V: {overshoot:.1f} %")

    print(f"overshoot_pct = {measure.worst_of(overshoots, 'largest'):.2f}")


if __name__ == "__main__":
    main()
