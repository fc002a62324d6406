import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure

PERIODS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = (folder / "chopdyn_static.txt").read_text().split()
    if len(fields) != 7:
        raise SystemExit(f"chopdyn: expected seven numbers in chopdyn_static.txt, found {len(fields)}")
    half, straight, crossed, idd_static, straight_gate, crossed_gate, vdd = (float(field) for field in fields)

    # a stuck chopper reads no dynamic part and a dead follower no settling error, so both static
    # phases must have moved the chopper and held the output on the input
    try:
        measure.check_chopped(straight_gate, crossed_gate, vdd, straight, crossed)
    except measure.MeasureError as error:
        raise SystemExit(f"chopdyn: {error}") from None
    data = measure.read_wrdata(folder / "chopdyn.txt")
    time, error, supply = data["time"], data["error"], data["supply"]

    # the first two periods settle from the operating point; the last two are judged
    first = 2 * PERIODS - 4
    static_mean, alternating = measure.chopped_offset(straight, crossed)
    quarters = measure.quarter_means(time, error, half, first, 4)
    targets = [straight if index % 2 == 0 else crossed for index in range(first, first + 4)]
    settle = measure.settling_error(time, error, half, first, targets)
    dynamic = measure.pair_mean(quarters) - static_mean
    chopping = measure.mean_over(time, supply, first * half, 2 * PERIODS * half)

    print(f"static straight {straight * 1e3:.4f} mV, crossed {crossed * 1e3:.4f} mV, alternating {alternating * 1e3:.4f} mV")
    print("quarter means, mV: " + " ".join(f"{value * 1e3:.4f}" for value in quarters))
    print(f"static_uv = {static_mean * 1e6:.3f}")
    print(f"pair_uv = {measure.pair_mean(quarters) * 1e6:.3f}")
    print(f"dynamic_uv = {dynamic * 1e6:.3f}")
    print(f"dynamic_abs_uv = {abs(dynamic) * 1e6:.3f}")
    print(f"settle_mv = {settle * 1e3:.4f}")
    print(f"idd_chop_ua = {(chopping - idd_static) * 1e6:.3f}")


if __name__ == "__main__":
    main()
