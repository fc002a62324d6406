import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def loop_figures(path):
    data = measure.read_wrdata(path)
    try:
        measure.check_settled(data["out_dc"].real[0], data["out_target"].real[0])
    except measure.MeasureError as error:
        raise SystemExit(f"cm: {path.name}: {error}") from None
    loop_gain = measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])
    ugf, margin = measure.ugf_and_phase_margin(data["frequency"].real, loop_gain)
    return data["vcm_level"].real[0], ugf, margin


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    held = sorted(folder.glob("held_*.txt"))
    followers = sorted(folder.glob("follower_*.txt"))
    if len(held) < 20 or len(followers) != 2:
        raise SystemExit(f"cm: expected at least 20 held and 2 follower runs, found {len(held)} and {len(followers)}")

    held_figures = [loop_figures(path) for path in held]
    follower_figures = [loop_figures(path) for path in followers]
    for level, ugf, margin in sorted(held_figures + follower_figures):
        print(f"vcm {level:.3f} V: ugf {ugf / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

    held_ugf = [ugf for _, ugf, _ in held_figures]
    every_ugf = held_ugf + [ugf for _, ugf, _ in follower_figures]
    every_margin = [margin for _, _, margin in held_figures + follower_figures]
    print(f"ugf_min_mhz = {measure.worst_of(every_ugf, 'smallest') / 1e6:.4f}")
    print(f"ugf_max_mhz = {measure.worst_of(held_ugf, 'largest') / 1e6:.4f}")
    print(f"ugf_ratio = {measure.flatness_ratio(held_ugf):.4f}")
    print(f"ugf_ratio_follower = {measure.flatness_ratio(every_ugf):.4f}")
    print(f"pm_min_deg = {measure.worst_of(every_margin, 'smallest'):.2f}")


if __name__ == "__main__":
    main()
