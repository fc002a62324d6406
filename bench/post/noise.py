import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allrail import measure


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "noise_spectrum.txt")
    freq = data["frequency"]
    for at_hz in (1e3, 1e4, 1e5, 1e6):
        print(f"{at_hz:.0e} Hz: {measure.spot_density(freq, data['input_noise'], at_hz) * 1e9:.2f} nV/rtHz")
    print(f"en_100k_nv = {measure.spot_density(freq, data['input_noise'], 1e5) * 1e9:.3f}")


if __name__ == "__main__":
    main()
