#!/usr/bin/env python3
"""Logic bench: the controller's reset test, and its self-checking bench around the loop model at each corner's fits,
in Icarus."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cocotb"))
import icarus  # noqa: E402
import runner  # noqa: E402
from measure import MeasureError, figure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = runner.SOURCES
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
SEED = 1
CASE_FILE = ROOT / "tests" / "cocotb" / "test_controller.py"
# The 1 ms holds try the reference watchdog's sampling against fb, which no corner of the plant moves, so
# they run around the typical plant only.
TYPICAL_ONLY = ("hold_1ms_fb_with_ref", "hold_1ms_fb_0_2ns_late", "hold_1ms_fb_0_2ns_early", "hold_1ms_fb_5ns_late")
# processes at once
WORKERS = 2


def case_names(path=CASE_FILE):
    """Names of the cocotb cases in the case file, in their order."""
    names = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", Path(path).read_text(), flags=re.MULTILINE)
    if not names:
        raise MeasureError(f"{path} holds no case")
    missing = [name for name in TYPICAL_ONLY if name not in names]
    if missing:
        raise MeasureError(f"{path} holds no case {', '.join(missing)}")
    return names


def reset_test(folder, sources=SOURCES):
    image = icarus.build(list(sources) + [RESET_BENCH], "reset_tb", Path(folder) / "reset_tb.vvp")
    log = icarus.simulate(image)
    (Path(folder) / "reset_tb.log").write_text(log)
    return icarus.figures(log, ("cycles", "unknown_outputs", "failures"))


def model_cases(folder, case, sources=SOURCES, cases=None):
    """The closed-loop cases around the plant: {case: passed} and the figures they printed."""
    try:
        return runner.run_cases(Path(folder) / "cocotb", case, SEED, sources=sources, cases=cases)
    except runner.RunError as error:
        raise MeasureError(f"controller bench: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    reset = reset_test(folder)
    figure("unknown_outputs", int(reset["unknown_outputs"]))
    figure("reset_failures", int(reset["failures"]))

    # every case around the plant fitted at each corner, the three corners at once
    for corner in CORNERS:
        if not (CASES / f"model_{corner}.json").is_file():
            raise MeasureError(f"{CASES / f'model_{corner}.json'} does not exist")
    names = case_names()
    chosen = {corner: names if corner == "tt" else [name for name in names if name not in TYPICAL_ONLY]
              for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {corner: pool.submit(model_cases, folder / corner, CASES / f"model_{corner}.json", cases=chosen[corner])
                for corner in CORNERS}
        results = {corner: run.result() for corner, run in runs.items()}
    cases = failures = 0
    for corner in CORNERS:
        passed, found = results[corner]
        for name, ok in passed.items():
            print(f"# {corner}: {'passed' if ok else 'FAILED'}: {name}", flush=True)
        cases += len(passed)
        failures += sum(not ok for ok in passed.values())
        for name, value in found.items():
            figure(f"{name}_{corner}", value)
    figure("cases", cases)
    figure("failures", failures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
