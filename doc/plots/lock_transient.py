#!/usr/bin/env python3
"""Lock transient of the whole transistor loop (make loop-full) beside the loop bench's settling run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop_measure  # noqa: E402

PATTERN = 8


def transient(path, vdd):
    """Time, vctrl, reference edges and phase errors (fb less ref) of a run's data file."""
    table = loop_measure.read_run(path, ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)
    period = loop_measure.reference_period(ref)
    errors = loop_measure.phase_errors(ref, fb[fb > ref[0] - period / 2], period)
    return time, table["v(vctrl)"], ref[:len(errors)], errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("whole", help="loop.txt of make loop-full")
    parser.add_argument("settling", help="settling.txt of the loop bench at tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--output", default=str(ROOT / "doc/lock_transient.png"))
    args = parser.parse_args()

    runs = {"whole transistor loop (make loop-full)": Path(args.whole),
            "settling run (behavioural oscillator and divider)": Path(args.settling)}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for label, path in runs.items():
        if not path.is_file():
            sys.exit(f"{path} does not exist")
        time, vctrl, ref, errors = transient(path, args.vdd)
        top.plot(time * 1e6, vctrl, linewidth=0.5, label=label)
        # At 28.25 the modulator's ratio pattern is 8 cycles long (its second stage carries in 3 of 8).
        # The mean over one pattern shows the settling under the quantisation steps.
        if len(errors) < PATTERN:
            sys.exit(f"{path} holds {len(errors)} reference cycles, fewer than {PATTERN}")
        smooth = np.convolve(errors, np.ones(PATTERN) / PATTERN, mode="valid")
        bottom.plot(ref[PATTERN - 1:] * 1e6, smooth * 1e12, linewidth=1.0, label=label)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock from preset with a 0.25 ns phase error at tt, schematic, divide word 28.25", fontsize=9)
    top.legend(loc="upper right", fontsize=7)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref, mean of 8 cycles (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output} from {args.whole} and {args.settling}")


if __name__ == "__main__":
    main()
