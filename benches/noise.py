"""Random jitter estimate by source, from .noise at held bias points and the oscillator's impulse sensitivity."""

import csv
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
if str(HERE.parent) not in sys.path:
    sys.path.append(str(HERE.parent))

import noise_measure as nm  # noqa: E402
import pfdcp  # noqa: E402
import pfdcp_measure as pm  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError, run_ngspice, run_solving_op  # noqa: E402
from measure import read_table as read_any  # noqa: E402
from model.loop import integrated_jitter, mash11_phase_psd  # noqa: E402

FREF = 100e6
WORD = 28.25            # quantisation is reported at this word, dither off
F_LOW, F_HIGH = 10e3, 50e6
OFFSETS = np.geomspace(F_LOW, F_HIGH, 141)
SOURCES = ("pump", "r1", "reference_divider", "oscillator")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pfdcp.STDCELLS

# pump
OVERLAP_CYCLES = 4
PUMP_FIT = (1e3, 1e8)
LOAD = 1e3              # noiseless instrument load from out to the held vmid

# detector and divider stages on the path of the edge that starts a charge packet
# Only static gates can be held at a switching point, so the edge memories' precharged node (s1 in
# pfd_quick and pfd_delay), the pass gates, the divider's CML first cell and its TSPC flip-flops are
# left out. The falling edges of up and dn both come from rstl, so their noise is common to the two
# sources and cancels in the net charge, and the delayed path is left out for that reason.
# Each row: cell, parameters, fanout load (fF), count over the ref and fb paths together.
STAGES = (
    ("pfd_inv", "wn=0.5u wp=1u", 3, 10),      # inv_ref1 and fb1, quick inv_a, trip, s3, sr1 and sf1
    ("pfd_inv", "wn=1u wp=2u", 6, 6),         # inv_ref2 and fb2 (three mux inputs), quick y, sr2 and sf2
    ("pfd_inv", "wn=1u wp=3u", 3, 2),         # inv_u0, inv_d0
    ("pfd_inv", "wn=2u wp=4u", 6, 2),         # inv_up, inv_dn, into a pump switch gate and its route
    ("pfd_nand2", "wn=1u wp=1u", 3, 6),       # mux nand_a and nand_y, output latch nand_uq and nand_dq
    ("pfd_nand2", "wn=1u wp=2u", 3, 4),       # edge memory rt, ry and ft, fy
    ("pfd_nand2", "wn=2u wp=6u", 4, 2),       # edge memory rs and fs
    ("divider_invx4", "", 20, 4),             # the last three cells' a drivers (about ten clock gates each) and xo to fb
)
PINS = {"pfd_inv": "{a} {y} vdd 0", "pfd_nand2": "{a} vdd {y} vdd 0", "divider_invx4": "{a} {y} vdd 0"}
STAGE_NOISE = (1e4, 1e12)
STAGE_EDGE = 50e-12

# oscillator
F_NOMINAL = 2.8e9
STEP = 1 / F_NOMINAL / 100
KICK_FROM = 5e-9        # the start kick's swing is near its final value by then
KICK_CYCLES = 6         # whole periods between kicks, plus 1 / KICKS so the kicks walk once around the cycle
KICK_WIDTH = 10e-12
KICK_SETTLE = 3         # periods for the amplitude to recover, about Q / pi
# 13 kicks read the sensitivity at 13 phases of the cycle, enough for its first four harmonics, and
# the 5 fC run checks the first 6 of them; 25 and 12 cost 90 s more a corner at fast.
KICKS = 13
KICK_CHARGE = 10e-15    # about 1 % of the tank's peak charge
SMALL_CHARGE = 5e-15
SMALL_KICKS = 6
LINEARITY = 0.15        # largest rms difference of the two sizes' sensitivities, relative to the rms
HARMONICS = 4
CYCLE_POINTS = 8
HOLD = 0.1              # Ohm, noiseless, from each held tank node to its source
REACH = 0.05            # largest distance of the tank from F_NOMINAL
TANK = ("time", "v(tankp)", "v(tankn)")


def read_table(path, columns=("time",)):
    """A wrdata table that must hold the given columns."""
    table = read_any(path)
    missing = [column for column in columns if column not in table]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return table


def header_values(header):
    """Temperature, coil_q and the coil's half inductance from the header and the coil it includes."""
    text = Path(header).read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    quality = re.search(r"^\.param\s+coil_q\s*=\s*(\S+)", text, re.M)
    coil = re.search(r"^\.include\s+\"?([^\"\s]*coil\.spice)", text, re.M)
    if not (temp and quality and coil):
        raise MeasureError(f"{header} lacks .temp, coil_q or the coil's include")
    path = Path(coil[1]) if Path(coil[1]).is_absolute() else Path(header).parent / coil[1]
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    half = re.search(r"^\.param\s+lhalf\s*=\s*([\d.]+)n\b", path.read_text(), re.M)
    if not half:
        raise MeasureError(f"{path} has no lhalf in nH")
    return float(temp[1]), float(quality[1]), float(half[1]) * 1e-9


# Every .noise deck here holds thin-oxide devices only, since the kit's fully-on thick-oxide switches
# report negative thermal noise, and runs on the default sparse solver, since KLU breaks .noise.
def deck_head(title, header, netlist, solver=".options method=trap"):
    return [f"* {title}", f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{STDCELLS}\"", solver, ""]


def control(lines):
    return ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *lines, ".endc", ".end", ""]


def logic(name, level):
    source = "{vdd}" if level else "0"
    return [f"v{name} {name}_src 0 {source}", f"r{name} {name}_src {name}_in 1k",
            f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_1"]


# pump

def pump_deck(header, netlist, vdd, state):
    """Pump and bias at one steering state, up and dn held by kit buffers, out held at vmid through LOAD."""
    on = state == "on"
    levels = {f"trim{bit}": pfdcp.TRIM_NOMINAL >> bit & 1 for bit in range(5)}
    levels.update(trim_mode=0, pump_en=1, bias_en=1, up=on, upb=not on, dn=on, dnb=not on)
    lines = deck_head(f"noise: pump, sources {'to out' if on else 'to the dump node'}", header, netlist)
    lines += ["vsupply vdd 0 {vdd}"]
    for name, level in levels.items():
        lines += logic(name, level)
    lines += ["xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias"]
    lines += [f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u" for name in ("pfd", "vco", "div", "cmp", "buf")]
    lines += ["xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode pump_en ib_pump vmid out tcap vdd 0 pump",
              "xw_up up 0 cparasitic c=3f", "xw_upb upb 0 cparasitic c=3f",
              "xw_dn dn 0 cparasitic c=3f", "xw_dnb dnb 0 cparasitic c=3f", "xw_tcap tcap 0 cparasitic c=10f",
              "* output held at vdd/2; the load is noiseless, so the input-referred noise is the pump's current",
              f"vhold hold 0 {vdd / 2:.4f}", f"rload out hold {LOAD:g} noisy=0", "iinj 0 out dc 0 ac 1"]
    lines += control([f"noise v(out) iinj dec 10 {PUMP_FIT[0]:g} {PUMP_FIT[1]:g}", "setplot previous",
                      f"wrdata pump_{state}.txt inoise_spectrum"])
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}")


def overlap_deck(header, netlist, vdd):
    rises = pfdcp.FIRST_EDGE + pfdcp.PERIOD * np.arange(OVERLAP_CYCLES + 1)
    stop = pfdcp.FIRST_EDGE + (OVERLAP_CYCLES + 0.5) * pfdcp.PERIOD
    hold = [line.replace("{vdd/2}", f"{vdd / 2:.4f}") for line in pfdcp.HOLD]
    deck = pfdcp.testbench(header, netlist, vdd, pfdcp.fb_wave(rises, vdd), hold, stop, ["v(up)", "v(dn)"])
    return deck.replace("wrdata table.txt", "wrdata overlap.txt"), rises[-2]


# loop filter

def r1_deck(header, netlist):
    """The R1 units of the filter as drawn, from vctrl to an AC ground on the C1 side."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+filter\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"{netlist} has no filter")
    units = re.findall(r"^xr1_\d+\s.*$", body[0], re.M | re.I)
    if not units:
        raise MeasureError("the filter has no R1 units (xr1_*)")
    units = [re.sub(r"\b(c1top|vss)\b", "0", unit) for unit in units]
    lines = deck_head("noise: R1 of the loop filter", header, netlist) + units + ["iinj 0 vctrl dc 0 ac 1"]
    lines += control(["noise v(vctrl) iinj dec 10 1e3 1e9", "setplot previous",
                      "wrdata r1.txt onoise_spectrum inoise_spectrum"])
    return "\n".join(lines)


# detector and divider stages

def stage_deck(header, netlist, vdd, index):
    cell, parameters, load, _ = STAGES[index]
    pins = PINS[cell]
    name = f"stage{index}"

    def instance(label, a, y):
        return f"x{label} {pins.format(a=a, y=y)} {cell} {parameters}".rstrip()

    lines = deck_head(f"noise: {cell} {parameters} held at its switching point", header, netlist)
    lines += ["vsupply vdd 0 {vdd}", "vin in 0 dc {half} ac 1", instance("stage", "in", "out"),
              instance("load", "out", "out_load"), f"xw_out out 0 cparasitic c={load}f", "",
              "* the same stage driven by its own kind, for the edge slope",
              f"vedge edge_src 0 pulse(0 {{vdd}} 0.2n {STAGE_EDGE:g} {STAGE_EDGE:g} 1n 2n)",
              instance("drive", "edge_src", "edge_in"), instance("copy", "edge_in", "edge_out"),
              instance("copy_load", "edge_out", "edge_load"), f"xw_copy edge_out 0 cparasitic c={load}f"]
    lines += control([f"dc vin 0 {{vdd}} 1m", f"wrdata {name}_dc.txt v(out)",
                      "meas dc switch find v(in) when v(out)={half}", "alter vin dc = $&switch",
                      f"noise v(out) vin dec 20 {STAGE_NOISE[0]:g} {STAGE_NOISE[1]:g}", "setplot previous",
                      f"wrdata {name}_noise.txt onoise_spectrum", "tran 1p 2.4n",
                      f"wrdata {name}_edge.txt v(edge_out)"])
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{vdd / 2:.4f}")


def stage_jitter(folder, vdd, index):
    """Rms edge jitter of one stage, and its switching point."""
    name = f"stage{index}"
    dc = read_table(Path(folder) / f"{name}_dc.txt", ("v-sweep", "v(out)"))
    switch = nm.switching_point(dc["v-sweep"], dc["v(out)"], vdd / 2)
    spectrum = read_table(Path(folder) / f"{name}_noise.txt", ("frequency", "onoise_spectrum"))
    noise_rms = np.sqrt(nm.integrate(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2))
    edge = read_table(Path(folder) / f"{name}_edge.txt", ("time", "v(edge_out)"))
    rise, fall = nm.edge_slopes(edge["time"], edge["v(edge_out)"], vdd / 2)
    return nm.edge_jitter(noise_rms, rise, fall), switch, noise_rms, rise, fall


# oscillator

def kick_times(count, period):
    return KICK_FROM + np.arange(count) * (KICK_CYCLES + 1 / KICKS) * period


def kick_source(charge, count, period):
    """Triangular current kicks across the tank, CHARGE each."""
    peak = 2 * charge / KICK_WIDTH
    points = [(0.0, 0.0)]
    for start in kick_times(count, period):
        points += [(start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
    return "iisf tankn tankp pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def isf_deck(header, netlist, vdd, band, name, charge, count, period, solver):
    stop = kick_times(count, period)[-1] + (KICK_CYCLES + 1) * period
    if not charge:
        # the unkicked run also sets the kicks' period, so it runs on for a slower tank
        stop *= 1 + REACH
    lines = [f"noise: oscillator, band {band}, {count} kicks of {charge * 1e15:g} fC"]
    lines += vco.testbench(header, netlist, vdd, band, vco.KICK, vdd / 2, solver)
    if charge:
        lines.append(kick_source(charge, count, period))
    lines += control([vco.FALLBACK_OFF[solver], f"tran {vco.FIRST:g} {stop:.6e} 0 {STEP:.4e}",
                      f"wrdata {name}.txt v(tankp) v(tankn)"])
    return "\n".join(lines)


def tank_noise_deck(header, netlist, vdd, band, points, plain, latched=False):
    """The tank's devices with both tank nodes held at each bias point of one cycle, coil removed.

    The coil would carry the held differential voltage as a DC current, so its loss is added from its Q.
    The control source resistance is made noiseless, because the loop filter is a source of its own.
    With latched set, the operating point search starts from the divider's first cell in one of its states."""
    solver = 1
    lines = [f"noise: oscillator devices at {len(points)} bias points of one cycle, band {band}"]
    for line in vco.testbench(header, netlist, vdd, band, vco.KICK, vdd / 2, solver):
        if line.startswith(("xcoil", "ikick")):
            continue
        if line.startswith("rsource"):
            line += " noisy=0"
        if plain and line.startswith(".options"):
            line = ".options method=trap"
        lines.append(line)
    if latched:
        lines.append(f".nodeset v(xdivider.ap)={vdd:.4f} v(xdivider.an)={vdd - 0.45:.4f} "
                     f"v(xdivider.map)={vdd:.4f} v(xdivider.man)={vdd - 0.45:.4f}")
    first = points[0]
    lines += [f"vholdp holdp 0 dc {first[0]:.6f}", f"rholdp holdp tankp {HOLD:g} noisy=0",
              f"vholdn holdn 0 dc {first[1]:.6f}", f"rholdn holdn tankn {HOLD:g} noisy=0",
              "iinj tankn tankp dc 0 ac 1"]
    steps = []
    for index, (tankp, tankn) in enumerate(points):
        steps += [f"alter vholdp dc = {tankp:.6f}", f"alter vholdn dc = {tankn:.6f}",
                  "noise v(tankp,tankn) iinj dec 20 1e9 1e10", "setplot previous",
                  f"wrdata tank_noise{index}.txt inoise_spectrum"]
    lines += control(steps)
    return "\n".join(lines)


def cycle_points(table, count, t_before):
    """Tank node voltages at COUNT phases of the last whole cycle before t_before, and those phases."""
    time, tankp, tankn = table["time"], table["v(tankp)"], table["v(tankn)"]
    rises = nm.crossings(time, tankp - tankn, 0.0, "rise")
    rises = rises[rises < t_before]
    if len(rises) < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = rises[-2], rises[-1]
    theta = 2 * np.pi * np.arange(count) / count
    at = start + (stop - start) * theta / (2 * np.pi)
    return theta, list(zip(np.interp(at, time, tankp), np.interp(at, time, tankn)))


def tank_period(reference):
    rises = nm.crossings(reference["time"], reference["v(tankp)"] - reference["v(tankn)"], 0.0, "rise")
    rises = rises[rises > KICK_FROM]
    if len(rises) < 10:
        raise MeasureError("the unkicked run has too few cycles after the first kick time")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if abs(period * F_NOMINAL - 1) > REACH:
        raise MeasureError(f"the tank runs at {1 / period / 1e9:.4f} GHz, too far from {F_NOMINAL / 1e9:g} GHz")
    return period


def sensitivity(folder, reference, name, count, period):
    """Phase sensitivity (rad/C) and phase of each kick of run NAME against the unkicked run."""
    kicked = read_table(Path(folder) / f"{name}.txt", TANK)
    times = kick_times(count, period)
    shifts, _ = nm.kick_phase_shifts(reference["time"], reference["v(tankp)"] - reference["v(tankn)"],
                                     kicked["time"], kicked["v(tankp)"] - kicked["v(tankn)"], times,
                                     KICK_SETTLE * period)
    centres = times + KICK_WIDTH / 2
    theta = nm.kick_phases(reference["time"], reference["v(tankp)"] - reference["v(tankn)"], centres)
    return theta, shifts


# jobs

def run_jobs(jobs, parallel):
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        futures = [pool.submit(job, *arguments) for job, *arguments in jobs]
        return [future.result() for future in futures]


def isf_run(header, netlist, folder, vdd, band, name, charge, count, period):
    decks = [isf_deck(header, netlist, vdd, band, name, charge, count, period, solver)
             for solver in range(len(vco.SOLVERS))]
    run_solving_op(decks, folder, name)
    return read_table(Path(folder) / f"{name}.txt", TANK)


def tank_run(header, netlist, folder, vdd, band, points):
    # Gmin stepping goes first here, against the oscillator runs' order: at tt source stepping failed at one
    # held point and fell back to a transient operating point, 92 s of processor time against 39 s, with
    # the same spectra to 2e-6.
    # The first deck starts the search from the divider's first cell in one of its states, as the divider
    # bench starts it and as the cell always is behind a running tank. At ff, 1.26 V, -40 C the decks
    # without that start found no operating point at one held point in band 11, the first of them after
    # some 500 s of processor time; at tt the started deck took 102 s against 110 s, with spectra within
    # 0.43 % at every held point.
    decks = [tank_noise_deck(header, netlist, vdd, band, points, True, latched=True)]
    decks += [tank_noise_deck(header, netlist, vdd, band, points, plain) for plain in (True, False)]
    run_solving_op(decks, folder, "tank_noise")
    return [read_table(Path(folder) / f"tank_noise{index}.txt", ("frequency", "inoise_spectrum")) for index in range(len(points))]


def note(text):
    print(f"# noise: {text}", flush=True)


def sources(header, netlist, folder, vdd, band, parallel=2, overlap=None):
    """Noise of each source before the loop: pump current, R1 voltage, edge time and oscillator phase."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if band not in range(16):
        raise MeasureError(f"band {band} is not a band code")
    temp, quality, half = header_values(header)

    small = [(run_ngspice, pump_deck(header, netlist, vdd, state), folder, f"pump_{state}") for state in ("on", "dump")]
    small.append((run_ngspice, r1_deck(header, netlist), folder, "r1"))
    small += [(run_ngspice, stage_deck(header, netlist, vdd, index), folder, f"stage{index}") for index in range(len(STAGES))]
    overlap_start = None
    if overlap is None:
        deck, overlap_start = overlap_deck(header, netlist, vdd)
        small.append((run_ngspice, deck, folder, "overlap"))
    # The unkicked run comes first, so that the kicks are spaced by the tank's own period and walk
    # evenly around its cycle at every corner.
    reference, _ = run_jobs([(isf_run, header, netlist, folder, vdd, band, "isf_reference", 0.0, KICKS, 1 / F_NOMINAL),
                             (run_jobs, small, 1)], parallel)
    period = tank_period(reference)
    points_theta, points = cycle_points(reference, CYCLE_POINTS, KICK_FROM)
    _, _, spectra = run_jobs([(isf_run, header, netlist, folder, vdd, band, "isf_kicked", KICK_CHARGE, KICKS, period),
                              (isf_run, header, netlist, folder, vdd, band, "isf_small", SMALL_CHARGE, SMALL_KICKS, period),
                              (tank_run, header, netlist, folder, vdd, band, points)], parallel)

    # pump, weighted by the time share of each steering state
    if overlap is None:
        table = read_table(folder / "overlap.txt", ("time", "v(up)", "v(dn)"))
        start = overlap_start - pfdcp.GUARD
        overlap = pm.overlap(table["time"], table["v(up)"], table["v(dn)"], vdd / 2, start, start + pfdcp.PERIOD)
    share = overlap / pfdcp.PERIOD
    states = [read_table(folder / f"pump_{state}.txt", ("frequency", "inoise_spectrum")) for state in ("on", "dump")]
    frequency = states[0]["frequency"]
    weighted = nm.time_weighted([state["inoise_spectrum"] ** 2 for state in states], [share, 1 - share])
    white, flicker = nm.fit_white_flicker(frequency, weighted)
    note(f"pump: overlap {overlap * 1e12:.1f} ps, on {np.sqrt(nm.interpolate(frequency, states[0]['inoise_spectrum'] ** 2, [1e6])[0]) * 1e12:.3g} "
         f"and dumped {np.sqrt(nm.interpolate(frequency, states[1]['inoise_spectrum'] ** 2, [1e6])[0]) * 1e12:.3g} pA/rtHz at 1 MHz, "
         f"weighted white {np.sqrt(white) * 1e12:.3g} pA/rtHz, 1/f corner {flicker / white if white else float('inf'):.3g} Hz")

    # R1, checked against 4kTR of its own resistance
    table = r1_table = read_table(folder / "r1.txt", ("frequency", "onoise_spectrum", "inoise_spectrum"))
    r1_psd = table["onoise_spectrum"] ** 2
    resistance = float((table["onoise_spectrum"] / table["inoise_spectrum"])[0])
    thermal = 4 * nm.BOLTZMANN * (temp + 273.15) * resistance
    high = nm.interpolate(table["frequency"], r1_psd, [1e6])[0]
    if not 0.95 < high / thermal < 1.05:
        raise MeasureError(f"R1 noise at 1 MHz is {high / thermal:.3f} times 4kTR")
    note(f"R1: {resistance:.0f} Ohm, {np.sqrt(high) * 1e9:.3g} nV/rtHz at 1 MHz ({high / thermal:.3f} of 4kTR), "
         f"{np.sqrt(nm.interpolate(table['frequency'], r1_psd, [1e4])[0]) * 1e9:.3g} nV/rtHz at 10 kHz")

    # detector and divider edges
    powers = []
    for index, (cell, parameters, load, count) in enumerate(STAGES):
        jitter, switch, noise_rms, rise, fall = stage_jitter(folder, vdd, index)
        powers.append(count * jitter ** 2)
        note(f"{cell} {parameters} into {load} fF: switching at {switch:.3f} V, {noise_rms * 1e3:.3f} mV rms, "
             f"slopes {rise * 1e-9:.2f} and {fall * 1e-9:.2f} V/ns, {jitter * 1e15:.1f} fs, {count} on the path")
    edge_rms = float(np.sqrt(sum(powers)))
    note(f"detector and divider edges: {edge_rms * 1e15:.1f} fs rms a reference cycle")

    # oscillator: sensitivity from the kicks, checked at a second size
    theta, shifts = sensitivity(folder, reference, "isf_kicked", KICKS, period)
    ordered = np.sort(theta)
    gap = np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi)))
    if gap > 2 * 2 * np.pi / KICKS:
        raise MeasureError(f"the kicks leave {gap / (2 * np.pi):.2f} of the cycle unsampled")
    h = shifts / KICK_CHARGE
    coefficients = nm.fourier_fit(theta, h, HARMONICS)
    _, shifts_small = sensitivity(folder, reference, "isf_small", SMALL_KICKS, period)
    h_small = shifts_small / SMALL_CHARGE
    difference = np.sqrt(np.mean((h_small - h[:SMALL_KICKS]) ** 2)) / nm.fourier_rms(coefficients)
    note(f"oscillator: band {band}, {1 / period / 1e9:.4f} GHz, h rms {nm.fourier_rms(coefficients):.4g} rad/C "
         f"({nm.fourier_rms(coefficients) * KICK_CHARGE * 1e3:.3g} mrad a {KICK_CHARGE * 1e15:g} fC kick), "
         f"dc {coefficients[0]:.3g} rad/C, {SMALL_CHARGE * 1e15:g} fC kicks differ by {difference * 100:.1f} % rms")
    if difference > LINEARITY:
        raise MeasureError(f"the kicks are not linear: the two sizes differ by {difference * 100:.1f} % rms")

    # oscillator: device noise at the bias points of one cycle, and the coil's loss
    f0 = 1 / period
    device = np.array([nm.interpolate(table["frequency"], table["inoise_spectrum"] ** 2, [f0])[0] for table in spectra])
    coil = nm.coil_noise(2 * half, quality, f0, temp)
    effective = nm.effective_noise(coefficients, points_theta, device, coil)
    coil_only = nm.effective_noise(coefficients, points_theta, 0 * device, coil)
    note(f"tank noise current {', '.join(f'{np.sqrt(value) * 1e12:.1f}' for value in device)} pA/rtHz over the cycle, "
         f"coil {np.sqrt(coil) * 1e12:.1f} pA/rtHz (Q {quality:g}); coil share {coil_only / effective * 100:.0f} %, "
         f"L(1 MHz) {nm.phase_noise_dbc(nm.oscillator_phase_psd(1e6, effective)):.1f} dBc/Hz")

    return {
        "pump_current": lambda f: white + flicker / np.asarray(f, float),
        "r1_voltage": lambda f: nm.interpolate(r1_table["frequency"], r1_psd, f),
        "edge_time": nm.edge_time_psd(edge_rms, FREF),
        "oscillator_phase": lambda f: nm.oscillator_phase_psd(f, effective),
    }


def through_loop(loop, noise, f):
    """Output phase PSD (rad^2/Hz) of each source through its own transfer of the loop."""
    f_out = loop.fref * loop.ratio
    edge = np.where(f <= loop.fref / 2, noise["edge_time"], 0.0)
    spectra = {
        "pump": noise["pump_current"](f) * loop.gain_pump_current(f),
        "r1": noise["r1_voltage"](f) * loop.gain_r1_voltage(f),
        "reference_divider": edge * loop.gain_reference_time(f),
        "oscillator": noise["oscillator_phase"](f) * loop.gain_oscillator(f),
    }
    spectra["total"] = sum(spectra[name] for name in SOURCES)
    # the modulator's phase PSD is read as an output phase before the loop, so it goes through the low-pass
    # transfer of an edge time at the detector scaled by the output period
    spectra["quantisation"] = mash11_phase_psd(f, loop.fref, f_out) * loop.gain_reference_time(f) / (2 * np.pi * f_out) ** 2
    return spectra


def quantisation_jitter(loop):
    """Rms jitter (s) of the modulator's tones at WORD through the loop, 10 kHz to 50 MHz.

    Without dither the pattern repeats, so its quantisation is a set of tones at fractions of fref and
    the loop's transfer is read at each of them."""
    ratios, period = nm.mash11_ratios(WORD)
    fractions, powers = nm.pattern_tones(ratios, WORD, period)
    f_out = loop.fref * loop.ratio
    tones = fractions * loop.fref
    inside = (tones >= F_LOW) & (tones <= F_HIGH)
    phase = np.sum(powers[inside] / f_out ** 2 * loop.gain_reference_time(tones[inside]))
    return float(np.sqrt(phase) / (2 * np.pi * f_out))


def estimate(header, netlist, folder, vdd, loops, band, parallel=2, overlap=None, noise=None):
    """Random jitter (s rms, 10 kHz to 50 MHz) by source for each (label, Loop), an estimate, and a CSV for each.

    NOISE, the sources' spectra from sources(), may be given when they were run beside other work."""
    if not loops:
        raise MeasureError("no loop to estimate")
    if noise is None:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        noise = sources(header, netlist, Path(folder) / "noise", vdd, band, parallel, overlap)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s of ngspice CPU")
    results = {}
    for label, loop in loops:
        f_out = loop.fref * loop.ratio
        spectra = through_loop(loop, noise, OFFSETS)
        result = {name: float(integrated_jitter(OFFSETS, spectra[name], f_out, F_LOW, F_HIGH)) for name in SOURCES}
        white = float(integrated_jitter(OFFSETS, spectra["quantisation"], f_out, F_LOW, F_HIGH))
        result["quantisation"] = quantisation_jitter(loop)
        result["total"] = nm.rss(result[name] for name in SOURCES)
        for name, value in result.items():
            if not np.isfinite(value) or value < 0:
                raise MeasureError(f"{label}: {name} jitter is {value}")
        results[label] = result
        with open(Path(folder) / f"phase_noise_{label}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            columns = (*SOURCES, "total", "quantisation")
            writer.writerow(["offset_hz", *(f"{name}_dbc_hz" for name in columns)])
            for index, offset in enumerate(OFFSETS):
                writer.writerow([f"{offset:.6g}", *(f"{nm.phase_noise_dbc(spectra[name][index]):.3f}" for name in columns)])
        note(f"{label}: " + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in result.items())
             + f" ps rms, an estimate; quantisation as white noise {white * 1e12:.3f} ps")
    return results
