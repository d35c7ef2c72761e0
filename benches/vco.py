#!/usr/bin/env python3
"""Oscillator bench: tuning curves of the 16 bands, coverage, band overlap, gain, swing and start-up."""

import csv
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_full import cpu_seconds  # noqa: E402
from measure import MeasureError, found_no_op, figure, read_table, run_ngspice, run_solving_op, signoff_inputs  # noqa: E402
from model_measure import lock_point, pick_band  # noqa: E402
from vco_measure import (amplitude_change, band_limits, band_steps, coverage,  # noqa: E402
                         cycle_mean, drift_ppm_per_k, gain, overlaps, ripple, startup_time, swing,
                         tank_frequency, tuning_curves, worst_drift)

CELLS = ("vco", "divider", "outbuf", "bias")
BANDS = 16
WINDOW_EDGE = 0.35      # control window is 0.35 V to vdd - 0.35 V
GAIN_HALF = 0.05        # gain at vmid from vmid +- 50 mV
STEP = 6.4e-12          # 50 steps a cycle at 3.1 GHz
# The varactors' non-quasi-static charge starts away from the operating point, and at ff, 125 C
# the first time step of STEP / 100 fails on it. A 1 ps print step starts ngspice at 10 fs.
FIRST = 1e-12
KICK = 10e-3            # 10 mA for 90 ps puts the tank near its final amplitude
RUN_STOP = 4.2e-9
MEASURE_FROM = 2e-9     # leaves over five periods at the lowest frequency
SETTLED = 0.05          # largest amplitude change over the measuring window
CONTROL_ERROR = 2e-3    # largest distance of the mean vctrl from its set point
STARTUP_STOP = 30e-9
STARTUP_KICK = 20e-6    # about 1 mV of differential kick, to break the symmetry
SOURCE = 300           # Ohm, control source
SYNC_OFF = 0.3e-9       # divider released from its restart state
# Operating point solvers, in the order tried. At ff, 1.26 V, -40 C the sparse solver's source
# stepping finds no operating point at some points of bands 0 and 1 where KLU does, and in band 2
# at 0.35 V its start put 170 fC into vctrl in the first 40 ps, which held vctrl 3 mV high at the
# read window. gmin stepping costs 5 to 70 s a run, so it comes last.
SOLVERS = (".options method=trap klu gminsteps=0",
           ".options method=trap gminsteps=0",
           ".options method=trap klu")
# With ngspice's transient fallback off, a failed search stops at once and the point goes to the
# next solver. At ff, 1.26 V, -40 C in band 4 at 0.78 V the fallback ran past the bench's 30
# minutes, and in band 3 at 0.35 V it left a start that kicked vctrl 75 mV. The flags keep the
# first iteration and source stepping, and gmin stepping where the solver has it.
FALLBACK_OFF = ("optran 1 0 1 0 0 0", "optran 1 0 1 0 0 0", "optran 1 1 1 0 0 0")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Frozen band: the lock points of the band search's targets, run again at another temperature with band
# and control held. That is the hot end of the range, or 27 C at a hot corner, since at ss, 1.14 V, -40 C
# the tuning deck of band 4 at vmid found no operating point with the output buffer enabled on any of the
# solver settings, and one with it disabled on the last.
LOCK_TARGETS = (2.73e9, 2.80e9, 2.87e9)
HOT, ROOM = 125.0, 27.0


def testbench(header, netlist, vdd, band, kick, control, solver=0, temperature=None):
    """Oscillator with its sources and loads at one band code, the control source named vcontrol. A
    temperature given here takes the place of the corner's."""
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    bits = ["logic1" if band >> bit & 1 else "logic0" for bit in range(4)]
    # the last .temp line of a deck wins over the header's
    temperature_line = [] if temperature is None else [f".temp {temperature:g}"]
    return [
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".include \"{stdcells}\"",
        *temperature_line,
        SOLVERS[solver],
        "",
        "* supply; the coil's centre tap returns through vct, so i(vct) is the tail current",
        "vsupply vdd 0 {vdd}",
        "vct vdd ct 0",
        "xcoil tankp tankn ct coil",
        "",
        "* control through a source resistance against C2 and the pump and comparator inputs",
        "* In the loop R1 isolates C1 at the 2f ripple, so the ripple that the varactors put on vctrl",
        "* meets C2 alone. R1 and C1 are left out because they would hold the charge that the varactors",
        f"* move while the swing builds up for microseconds. {SOURCE:g} Ohm is ten times the reactance of C2 at 2f,",
        "* so the source barely shunts the ripple, and it still settles vctrl within the first 2 ns.",
        f"vcontrol vsource 0 {control:.4f}",
        f"rsource vsource vctrl {SOURCE:g}",
        "xc2 vctrl 0 cap_cmim w=25.8u l=25.8u",
        "* the pump's output pass gate and the comparator's three input gates, with their routes",
        "xw_pump_out vctrl 0 cparasitic c=25f",
        "xw_cmp_in vctrl 0 cparasitic c=15f",
        "",
        "* bias block, enabled from the logic1 buffer",
        "* A buffer of its own for the enable sent source stepping to NaN at fast in band 15 at 0.58 V,",
        "* and the operating point search then crawled through a transient for minutes.",
        "xbias logic1 ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vbvar vlow vhigh vdd 0 bias",
        "vm_vco ib_vco ibias 0",
        "vm_div ib_div ibdivider 0",
        "vm_buf ib_buf iboutbuf 0",
        "",
        "* other bias outputs into diodes like their consumers' inputs",
        "xload_pfd ib_pfd ib_pfd 0 0 sg13_lv_nmos w=4u l=0.5u",
        "xload_pump ib_pump ib_pump 0 0 sg13_lv_nmos w=8u l=2u ng=2",
        "xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u",
        "",
        "* bias routes, and vmid to the pump, the filter's preset switch and the comparator",
        "xw_vco ibias 0 cparasitic c=10f",
        "xw_div ibdivider 0 cparasitic c=10f",
        "xw_buf iboutbuf 0 cparasitic c=10f",
        "xw_vmid vbvar 0 cparasitic c=40f",
        "xw_vlow vlow 0 cparasitic c=15f",
        "xw_vhigh vhigh 0 cparasitic c=15f",
        "",
        "* static logic levels, each from a kit buffer",
        "vhigh highsource 0 {vdd}",
        "rhigh highsource highin 1k",
        "xhigh logic1 highin vdd 0 sg13g2_buf_1",
        "vlow lowsource 0 0",
        "rlow lowsource lowin 1k",
        "xlow logic0 lowin vdd 0 sg13g2_buf_1",
        "",
        "* The divider's sync is high at the operating point, so its TSPC cells sit in their precharge",
        "* phase and the chain has one DC state. With sync low, source stepping found no operating point",
        "* at ff, 1.26 V, -40 C in bands 0 and 3.",
        f"vsync syncsource 0 pwl(0 {{vdd}} {SYNC_OFF:g} {{vdd}} {SYNC_OFF + 60e-12:g} 0)",
        "rsync syncsource syncin 1k",
        "xsync sync syncin vdd 0 sg13g2_buf_1",
        "",
        f"xdut tankp tankn vctrl {' '.join(bits)} vbvar logic1 ibias vdd 0 vco",
        "",
        "* divider at ratio 28 (p = 1100) and output buffer into 100 fF, as the tank carries them",
        "xdivider tankp tankn logic0 logic0 logic1 logic1 sync ibdivider fb vdd 0 divider",
        "xfb fbout fb vdd 0 sg13g2_buf_1",
        "xoutbuf tankp tankn logic1 iboutbuf clkout vdd 0 outbuf",
        "cout clkout 0 100f",
        "",
        "* tank routes to the divider and the output buffer, estimated",
        "xwirep tankp 0 cparasitic c=8f",
        "xwiren tankn 0 cparasitic c=8f",
        "",
        "* start kick across the tank",
        f"ikick tankn tankp pwl(0 0 10p {kick:g} 90p {kick:g} 100p 0)",
    ]


def tuning_deck(header, netlist, vdd, band, points, solver=0, indices=None, tag="", temperature=None):
    """One run per control point, each from its own operating point.

    A staircase in one run would read wrong: a step of vctrl reaches the varactor gates through
    the slices' capacitance and leaves them with a 32 ns tail through their bias resistors."""
    indices = list(range(len(points))) if indices is None else indices
    lines = [f"oscillator tuning, band {band}"]
    lines += testbench(header, netlist, vdd, band, KICK, points[indices[0]], solver, temperature)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for index in indices:
        vctrl = points[index]
        name = f"tuning{tag}_band{band:02d}_{index}.txt"
        files.append(name)
        # each run from a fresh start, since the operating point search can fail from the last run's state
        lines += ["reset",
                  FALLBACK_OFF[solver],
                  f"alter vcontrol dc={vctrl:.4f}",
                  f"tran {FIRST:g} {RUN_STOP:g} 0 {STEP:g}",
                  f"wrdata {name} v(tankp) v(tankn) v(vctrl) i(vct)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def startup_deck(header, netlist, vdd, band, vctrl, solver=0):
    lines = [f"oscillator start-up, band {band}"]
    lines += testbench(header, netlist, vdd, band, STARTUP_KICK, vctrl, solver)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", FALLBACK_OFF[solver],
              f"tran {FIRST:g} {STARTUP_STOP:g} 0 {STEP:g}",
              "wrdata startup.txt v(tankp) v(tankn) v(vbvar) i(vm_vco) i(vm_div) i(vm_buf)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def solve_band(header, netlist, folder, vdd, band, points, tag="", temperature=None):
    """Run a band's points, and run those whose operating point was not found again on the next solver."""
    _, files = tuning_deck(header, netlist, vdd, band, points, tag=tag, temperature=temperature)
    remaining = list(range(len(points)))
    for solver in range(len(SOLVERS)):
        for index in remaining:
            (Path(folder) / files[index]).unlink(missing_ok=True)
        deck, _ = tuning_deck(header, netlist, vdd, band, points, solver, remaining, tag, temperature)
        name = f"tuning{tag}_band{band:02d}" + (f"_solver{solver}" if solver else "")
        try:
            run_ngspice(deck, folder, name)
            return files
        except MeasureError:
            if not found_no_op(folder, name):
                raise
        remaining = [index for index in remaining if not (Path(folder) / files[index]).is_file()]
        if not remaining:
            raise MeasureError(f"{name}: every point wrote its data, yet the run failed; see {name}.log")
        print(f"# band {band}: no operating point at {', '.join(f'{points[index]:.3f}' for index in remaining)} V "
              f"with solver settings {solver}", flush=True)
    raise MeasureError(f"band {band}: no operating point on any solver settings")


def measure_run(path, vctrl):
    table = read_table(path)
    time, tankp, tankn = table["time"], table["v(tankp)"], table["v(tankn)"]
    control = cycle_mean(time, table["v(vctrl)"], tankp, tankn, MEASURE_FROM)
    if abs(control - vctrl) > CONTROL_ERROR:
        raise MeasureError(f"{path}: vctrl sits at {control:.4f} V, not at {vctrl:.4f} V")
    change = amplitude_change(time, tankp, tankn, MEASURE_FROM)
    if abs(change) > SETTLED:
        raise MeasureError(f"{path}: amplitude still moves by {100 * change:.1f} % in the window")
    return {
        "frequency": tank_frequency(time, tankp, tankn, MEASURE_FROM),
        "swing": max(swing(time, tankp, MEASURE_FROM), swing(time, tankn, MEASURE_FROM)),
        "tail": cycle_mean(time, table["i(vct)"], tankp, tankn, MEASURE_FROM),
        "ripple": ripple(time, table["v(vctrl)"], tankp, tankn, MEASURE_FROM),
    }


def check_cells(netlist):
    """The tank's loads and the bias are the real blocks, so the netlist must hold each of them."""
    text = Path(netlist).read_text()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.I | re.M)]
    if missing:
        raise MeasureError(f"{netlist} lacks {', '.join(missing)}; the bench needs cell = {list(CELLS)}")


def frozen_band_drift(header, netlist, folder, vdd, curves):
    """Drift of each lock point's band and control between the corner's temperature and another, the
    bands picked and the controls found on this corner's tuning curves."""
    temperature = float(os.environ["SIGNOFF_TEMP"])
    other = ROOM if temperature > (HOT + ROOM) / 2 else HOT
    locks = {}
    for target in LOCK_TARGETS:
        band, _ = pick_band(curves, vdd / 2, target)
        locks.setdefault(band, []).append((target, lock_point(*curves[band], target)[0]))
    drifts = {}
    temperatures = (("_frozen", temperature), ("_frozen_other", other))
    with ThreadPoolExecutor(max_workers=2 * len(locks)) as pool:
        solving = {(band, temp): pool.submit(solve_band, header, netlist, folder, vdd, band,
                                             [vctrl for _, vctrl in points], tag, temp)
                   for band, points in locks.items() for tag, temp in temperatures}
    for band, points in sorted(locks.items()):
        controls = [vctrl for _, vctrl in points]
        runs = {temp: [measure_run(Path(folder) / name, vctrl)["frequency"]
                       for vctrl, name in zip(controls, solving[band, temp].result())] for _, temp in temperatures}
        for index, (target, vctrl) in enumerate(points):
            drift = drift_ppm_per_k(runs[temperature][index], temperature, runs[other][index], other)
            print(f"# frozen band {band} at {vctrl:.4f} V (lock point of {target / 1e9:.2f} GHz): "
                  f"{runs[temperature][index] / 1e9:.5f} GHz at {temperature:g} C, {runs[other][index] / 1e9:.5f} GHz "
                  f"at {other:g} C, {drift:.2f} ppm/K", flush=True)
            drifts[f"{round(target / 1e7)}"] = drift
    for tag, drift in drifts.items():
        figure(f"frozen_drift_{tag}_ppm_per_k", drift)
    figure("frozen_drift_ppm_per_k", worst_drift(drifts)[1])


def main():
    start = clock.monotonic()
    header, netlist, folder = signoff_inputs()
    check_cells(netlist)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2
    # The window's ends give the coverage, overlap and span, and vmid +- 50 mV the gain and the band
    # step at vmid, so the bench runs these four points a band.
    points = [WINDOW_EDGE, vmid - GAIN_HALF, vmid + GAIN_HALF, vdd - WINDOW_EDGE]

    # tuning curves, every band's run at once; the sign-off run's slots set how many go together
    with ThreadPoolExecutor(max_workers=BANDS) as pool:
        solved = list(pool.map(lambda band: solve_band(header, netlist, folder, vdd, band, points), range(BANDS)))
    rows = []
    for band, files in enumerate(solved):
        for vctrl, name in zip(points, files):
            rows.append((band, vctrl, measure_run(Path(folder) / name, vctrl)))
    rows.sort(key=lambda row: (row[0], row[1]))
    with open(Path(folder) / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "swing_v", "tail_ma", "ripple_mv"])
        for band, vctrl, result in rows:
            writer.writerow([band, f"{vctrl:.4f}", f"{result['frequency'] / 1e9:.6f}",
                             f"{result['swing']:.4f}", f"{1e3 * result['tail']:.4f}",
                             f"{1e3 * result['ripple']:.2f}"])

    # range and overlap
    curves = tuning_curves([(band, vctrl, result["frequency"]) for band, vctrl, result in rows])
    low, high = coverage(curves)
    figure("cover_low_ghz", low / 1e9)
    figure("cover_high_ghz", high / 1e9)
    figure("overlap_pct", min(overlaps(curves, vmid)))
    steps = [abs(step) for step in band_steps(curves, vmid)]
    figure("step_min_mhz", min(steps) / 1e6)
    figure("step_max_mhz", max(steps) / 1e6)
    figure("span_min_mhz", min(high - low for low, high in band_limits(curves)) / 1e6)

    # gain at vmid, per band
    for band in range(BANDS):
        figure(f"kvco_band{band}_mhz_per_v", gain(curves, band, vmid, GAIN_HALF) / 1e6)

    # tail current and swing
    tails = [result["tail"] for _, _, result in rows]
    swings = [result["swing"] for _, _, result in rows]
    figure("tail_ma", 1e3 * sum(tails) / len(tails))
    figure("swing_min_v", min(swings))
    figure("swing_max_v", max(swings))
    figure("ripple_max_mv", 1e3 * max(result["ripple"] for _, _, result in rows))

    frozen_band_drift(header, netlist, folder, vdd, curves)

    # start-up from a 1 mV kick, lowest band at the low window edge
    run_solving_op([startup_deck(header, netlist, vdd, BANDS - 1, WINDOW_EDGE, solver) for solver in range(len(SOLVERS))],
                   folder, "startup")
    table = read_table(Path(folder) / "startup.txt")
    time, tankp, tankn = table["time"], table["v(tankp)"], table["v(tankn)"]
    late = STARTUP_STOP - 5e-9
    if abs(amplitude_change(time, tankp, tankn, late)) > SETTLED:
        raise MeasureError(f"start-up run has not settled by {STARTUP_STOP * 1e9:g} ns")
    if swing(time, tankp, late) < 0.05:
        raise MeasureError("the oscillator did not start")
    figure("startup_ns", 1e9 * startup_time(time, tankp, tankn, settled_from=late))

    # what the bias block gives, once the tank has settled
    figure("vmid_v", cycle_mean(time, table["v(vbvar)"], tankp, tankn, late))
    for name in ("vco", "div", "buf"):
        figure(f"ib_{name}_ua", 1e6 * cycle_mean(time, table[f"i(vm_{name})"], tankp, tankn, late))
    figure("cpu_s", cpu_seconds(), 4)
    figure("wall_s", clock.monotonic() - start, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
