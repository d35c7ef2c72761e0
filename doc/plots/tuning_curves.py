# Generates doc/tuning_curves.png from the tuning table (vco_tuning.csv) that the vco bench writes.
"""Oscillator tuning curves: frequency against vctrl for the 16 bands."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from vco_measure import tuning_curves  # noqa: E402

# the vco bench's table, from signoff run or from signoff sim
RUNS = [ROOT / "build/signoff/oro_spread/spec/vco/tt/vco_tuning.csv",
        ROOT / "build/signoff/oro_spread.sim.vco/spec/vco/tt/vco_tuning.csv"]
OUTPUT_RANGE = (2.73, 2.87)


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no rows")
    try:
        return [(int(row["band"]), float(row["vctrl_v"]), float(row["frequency_ghz"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"{path}: unreadable row ({error})")


def checked_out():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        sys.exit("git is not on PATH; name the run with --run")
    if done.returncode != 0:
        sys.exit("no commit to name; name the run with --run")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="the vco bench's vco_tuning.csv (default: the last tt run)")
    parser.add_argument("--output", default=str(ROOT / "doc/tuning_curves.png"))
    parser.add_argument("--title", default="Oscillator tuning on the bias block, divider and output buffer "
                                           "on the tank")
    parser.add_argument("--run", help="the run that wrote the table (default: vco bench, tt, the checked-out commit)")
    args = parser.parse_args()
    found = [Path(args.table)] if args.table else [path for path in RUNS if path.is_file()]
    if not found:
        sys.exit("no tuning table found; run: signoff sim signoff/oro_spread.toml vco --corner tt")

    run = args.run or f"vco bench, tt, commit {checked_out()}, schematic"

    curves = tuning_curves(read_table(found[0]))
    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    for band, (vctrl, freq) in sorted(curves.items()):
        axis.plot(vctrl, freq, marker=".", markersize=3, linewidth=0.8, color=plt.cm.viridis(band / 15))
        axis.annotate(str(band), (vctrl[-1], freq[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")
    for edge in OUTPUT_RANGE:
        axis.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"{args.title}\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output} from {found[0]}")


if __name__ == "__main__":
    main()
