import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

# bottom mirror, nmos cascodes, top sources, pmos cascodes
STACK = ("xmn3", "xmn4", "xmn5", "xmn6", "xmp3", "xmp4", "xmp5", "xmp6")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = sorted(folder.glob("gain_*.txt"))
    if len(paths) != 21:
        raise SystemExit(f"gain: expected 21 runs, found {len(paths)}")

    gains = []
    levels = []
    for path in paths:
        data = measure.read_wrdata(path)
        loop_gain = measure.tian_loop_gain(data["vv"], data["iv"], data["vi"], data["ii"])
        try:
            measure.check_settled(data["out_dc"].real[0], data["output_level"].real[0])
        except measure.MeasureError as error:
            raise SystemExit(f"gain: {path.name}: {error}") from None
        gain = measure.dc_gain_db(data["frequency"].real, loop_gain)
        gains.append(gain)
        levels.append(data)
        print(f"input {data['input_level'].real[0]:.3f} V, output {data['output_level'].real[0]:.3f} V: {gain:.2f} dB")

    worst = measure.worst_of(gains, "smallest")
    data = levels[gains.index(worst)]
    margins = {name: data[name].real[0] for name in STACK}
    print(f"worst level: input {data['input_level'].real[0]:.3f} V, output {data['output_level'].real[0]:.3f} V, "
          f"gn {data['gn_dc'].real[0]:.3f} V, gp {data['gp_dc'].real[0]:.3f} V")
    print("VDS less VDSsat at the worst level: " + ", ".join(f"{name} {value:.3f} V" for name, value in margins.items()))
    print(f"a0_min_db = {worst:.2f}")
    print(f"gn_worst_v = {data['gn_dc'].real[0]:.4f}")
    print(f"gp_worst_v = {data['gp_dc'].real[0]:.4f}")
    print(f"stack_margin_min_v = {min(margins.values()):.4f}")


if __name__ == "__main__":
    main()
