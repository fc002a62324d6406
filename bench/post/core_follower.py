import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "follower.txt"
    if not path.exists():
        raise SystemExit(f"core_follower: {path} was not written")
    data = measure.read_wrdata(path)
    loop_gain = measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])
    ugf, margin = measure.ugf_and_phase_margin(data["frequency"].real, loop_gain)
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
