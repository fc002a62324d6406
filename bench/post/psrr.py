import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = sorted(folder.glob("psrr_*.txt"))
    if len(paths) != 3:
        raise SystemExit(f"psrr: expected 3 runs, found {len(paths)}")

    figures = {"vdd_100k_db": [], "vss_100k_db": [], "vdd_1m_db": [], "vss_1m_db": []}
    for path in paths:
        data = measure.read_wrdata(path)
        freq = data["frequency"].real
        row = {
            "vdd_100k_db": measure.rejection_db(freq, data["supply_out"], 1e5),
            "vss_100k_db": measure.rejection_db(freq, data["ground_out"], 1e5),
            "vdd_1m_db": measure.rejection_db(freq, data["supply_out"], 1e6),
            "vss_1m_db": measure.rejection_db(freq, data["ground_out"], 1e6),
        }
        level = data["follower_level"].real[0]
        print(f"follower at {level:.3f} V: " + ", ".join(f"{name} {value:.2f}" for name, value in row.items()))
        for name, value in row.items():
            figures[name].append(value)

    for name, values in figures.items():
        print(f"{name} = {measure.worst_of(values, 'smallest'):.2f}")


if __name__ == "__main__":
    main()
