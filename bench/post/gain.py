import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = sorted(folder.glob("gain_*.txt"))
    if len(paths) != 21:
        raise SystemExit(f"gain: expected 21 runs, found {len(paths)}")

    gains = []
    for path in paths:
        data = measure.read_wrdata(path)
        loop_gain = measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])
        gain = measure.dc_gain_db(data["frequency"].real, loop_gain)
        gains.append(gain)
        print(f"input {data['input_level'].real[0]:.3f} V, output {data['output_level'].real[0]:.3f} V: {gain:.2f} dB")

    print(f"a0_min_db = {measure.worst_of(gains, 'smallest'):.2f}")


if __name__ == "__main__":
    main()
