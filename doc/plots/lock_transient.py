#!/usr/bin/env python3
"""Lock transient of the loop bench's settling run: control voltage and phase error against time."""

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

# the settling run's data file, from signoff run or from signoff sim
RUNS = [ROOT / "build/signoff/oro_spread/spec/loop/tt/settling.txt",
        ROOT / "build/signoff/oro_spread.sim.loop/spec/loop/tt/settling.txt"]
PATTERN = 8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="the loop bench's settling.txt (default: the last tt run)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--output", default=str(ROOT / "doc/lock_transient.png"))
    parser.add_argument("--title", default="Settling run at tt, schematic, divide word 28.25: detector, pump,\n"
                        "filter, bias and comparator on transistors, behavioural oscillator and divider")
    args = parser.parse_args()
    found = [Path(args.data)] if args.data else [path for path in RUNS if path.is_file()]
    if not found:
        sys.exit("no loop run found; run: signoff sim signoff/oro_spread.toml loop --corner tt")

    table = loop_measure.read_run(found[0], ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], args.vdd / 2)
    fb = loop_measure.rising_edges(time, table["v(fb)"], args.vdd / 2)
    period = loop_measure.reference_period(ref)
    errors = loop_measure.phase_errors(ref, fb[fb > ref[0] - period / 2], period)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot(time * 1e6, table["v(vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(args.title, fontsize=9)
    bottom.plot(ref * 1e6, errors * 1e12, ".", markersize=2)
    # At 28.25 the modulator's ratio pattern is 8 cycles long (its second stage carries in 3 of 8).
    # The mean over one pattern shows the settling under the quantisation steps.
    if len(errors) >= PATTERN:
        smooth = np.convolve(errors, np.ones(PATTERN) / PATTERN, mode="valid")
        bottom.plot(ref[PATTERN - 1:] * 1e6, smooth * 1e12, linewidth=1.0, label="mean of 8 cycles")
        bottom.legend(loc="upper right", fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    print(f"wrote {args.output} from {found[0]}")


if __name__ == "__main__":
    main()
