#!/usr/bin/env python3
"""Output spectrum in a 1 MHz resolution bandwidth with the spread on and off, from the spread_spectrum_on.csv
and spread_spectrum_off.csv that the closed-loop cases write (output_spectrum in model/plant.py)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["offset_mhz", "power_db"]


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        sys.exit(f"{path} lacks the columns {', '.join(COLUMNS)}")
    try:
        return [float(row["offset_mhz"]) for row in rows], [float(row["power_db"]) for row in rows]
    except (TypeError, ValueError) as error:
        sys.exit(f"{path}: unparsed value ({error})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("on", help="spread_spectrum_on.csv of the case spread_on_deviation_and_rate")
    parser.add_argument("off", help="spread_spectrum_off.csv of the case spread_off_at_zero_point")
    parser.add_argument("--output", default=str(ROOT / "doc/spread_spectrum.png"))
    args = parser.parse_args()
    on, off = read(args.on), read(args.off)
    reduction = max(off[1]) - max(on[1])

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(*off, linewidth=0.8, color="0.5", label=f"spread off, peak {round(max(off[1]), 1) + 0.0:.1f} dB")
    axis.plot(*on, linewidth=0.8, label=f"spread on, peak {round(max(on[1]), 1) + 0.0:.1f} dB")
    axis.legend(loc="upper left", fontsize=6)
    axis.set_xlabel("offset from the mean output frequency (MHz)")
    axis.set_ylabel("power in 1 MHz (dB of the whole)")
    axis.set_ylim(-60, 3)
    axis.set_title("Output spectrum, 1 MHz resolution bandwidth, controller in Icarus around the plant at tt\n"
                   f"the spread lowers the peak by {reduction:.1f} dB", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output} from {args.on} and {args.off}: peak lowered by {reduction:.2f} dB")


if __name__ == "__main__":
    main()
