#!/usr/bin/env python3
"""Estimated phase noise of the locked loop by source, from a phase_noise_<label>.csv of the noise estimate."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = {"pump": "pump", "r1": "R1", "reference_divider": "detector and divider", "oscillator": "oscillator",
           "total": "random total", "quantisation": "MASH 1-1 quantisation as white noise (not random)"}


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    columns = ["offset_hz"] + [f"{name}_dbc_hz" for name in SOURCES]
    if not rows or any(column not in rows[0] for column in columns):
        sys.exit(f"{path} lacks the columns {', '.join(columns)}")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except ValueError as error:
        sys.exit(f"{path}: unparsed value ({error})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="phase_noise_<label>.csv written by benches/noise.py")
    parser.add_argument("--output", default=str(ROOT / "doc/phase_noise.png"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    path = Path(args.csv)
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    table = read(path)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for name, label in SOURCES.items():
        style = {"total": dict(color="black", linewidth=1.6), "quantisation": dict(color="grey", linestyle="--")}
        axis.semilogx(table["offset_hz"], table[f"{name}_dbc_hz"], label=label, **style.get(name, {}))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    run = path.resolve()
    axis.set_title(f"Phase noise by source at {args.corner}, an estimate from .noise and the oscillator's ISF\n"
                   f"run {'/'.join(run.parts[-3:])}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output} from {path}")


if __name__ == "__main__":
    main()
