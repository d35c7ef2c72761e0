"""Builds the controller with cocotb's runner and runs its closed-loop cases in Icarus."""

import argparse
import re
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP = "oro_spread_ctrl"
MODULES = ["regs", "sequencer", "trim", "count_sync", "band_search", "lock_detect", "cross_to_fb", "fb_counter",
           "triangle", "mash11", "ref_watch", TOP]
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
CASES = HERE / "test_controller.py"
_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class RunError(RuntimeError):
    """The bench could not be built or run, or left no results."""


def results(path):
    """{case name: passed} from cocotb's JUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the run left no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"{path} is not a results file: {error}") from None
    passed = {}
    for case in root.iter("testcase"):
        passed[case.get("name")] = not any(child.tag in ("failure", "error") for child in case)
    if not passed:
        raise RunError(f"{path} holds no case")
    return passed


def figures(log):
    """Every 'name = number' line that the cases printed."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_cases(build_folder, case_file, seed, sources=None, cases=None, module=CASES):
    """Build and run the bench of the cases in MODULE; returns ({case name: passed}, {figure: value})."""
    from cocotb_tools.runner import get_runner

    build = Path(build_folder).resolve()
    build.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in (sources or SOURCES)]
    missing = [str(source) for source in sources + [Path(case_file), Path(module)] if not source.is_file()]
    if missing:
        raise RunError("missing " + ", ".join(missing))
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, build_args=["-Wall"], always=True,
                     log_file=build / "build.log")
    except (RuntimeError, SystemExit) as error:
        log = (build / "build.log").read_text() if (build / "build.log").is_file() else ""
        raise RunError(f"the build failed ({error}):\n{log[-2000:]}") from None

    results_file = build / "results.xml"
    log_file = build / "run.log"
    results_file.unlink(missing_ok=True)
    try:
        runner.test(test_module=Path(module).stem, hdl_toplevel=TOP, build_dir=build, test_dir=build, seed=seed,
                    extra_env={"PLANT_CASE": str(Path(case_file).resolve())}, results_xml=str(results_file),
                    log_file=log_file, testcase=cases)
    except SystemExit:
        # under pytest the runner exits when a case fails; the results file says which
        pass
    except RuntimeError as error:
        raise RunError(f"the simulation did not run: {error}") from None
    log = log_file.read_text() if log_file.is_file() else ""
    return results(results_file), figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cocotb")
    parser.add_argument("--case", type=Path, default=ROOT / "tests" / "cases" / "model_tt.json")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("cases", nargs="*", help="names of the cases to run, all if none")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    passed, found = run_cases(arguments.build, arguments.case, arguments.seed, cases=arguments.cases or None)
    for name, ok in passed.items():
        print(f"{'pass' if ok else 'FAIL'}  {name}")
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"{sum(passed.values())} passed, {len(passed) - sum(passed.values())} failed "
          f"in {time.monotonic() - start:.0f} s")
    return 0 if all(passed.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
