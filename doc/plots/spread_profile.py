#!/usr/bin/env python3
"""Output frequency against time with the spread on, from the spread_profile.csv of the closed-loop case."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.plant import spread_figures, spread_profile  # noqa: E402

COLUMNS = ["time_us", "frequency_ghz"]


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        sys.exit(f"{path} lacks the columns {', '.join(COLUMNS)}")
    try:
        return [float(row["time_us"]) for row in rows], [float(row["frequency_ghz"]) for row in rows]
    except (TypeError, ValueError) as error:
        sys.exit(f"{path}: unparsed value ({error})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="spread_profile.csv from the run folder of spread_on_deviation_and_rate")
    parser.add_argument("--output", default=str(ROOT / "doc/spread_profile.png"))
    args = parser.parse_args()
    path = Path(args.csv)
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    times, frequencies = read(path)

    samples = [(time * 1e-6, None, frequency * 1e9) for time, frequency in zip(times, frequencies)]
    try:
        deviation, rate = spread_figures(samples)
        middle, smooth = spread_profile(samples)
    except ValueError as error:
        sys.exit(f"{path}: {error}")

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(times, [frequency for frequency in frequencies], linewidth=0.3, color="0.7", label="each edge")
    axis.plot([time * 1e6 for time in middle], [frequency / 1e9 for frequency in smooth], linewidth=0.8,
              label="mean of 32 edges")
    axis.legend(loc="lower right", fontsize=6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output frequency (GHz)")
    axis.set_title(f"Down-spread in closed loop, controller in Icarus around the plant at tt\n"
                   f"deviation {deviation / 1e6:.2f} MHz peak to peak, rate {rate / 1e3:.2f} kHz", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output} from {path}: deviation {deviation / 1e6:.4f} MHz, rate {rate / 1e3:.4f} kHz")


if __name__ == "__main__":
    main()
