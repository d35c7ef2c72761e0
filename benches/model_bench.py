#!/usr/bin/env python3
"""Model bench: the loop model's inputs measured on the blocks at one corner, and the loops they give."""

import csv
import heapq
import itertools
import json
import os
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "loop"))
sys.path.append(str(ROOT))
import divider  # noqa: E402
import divider_measure  # noqa: E402
import loop_measure  # noqa: E402
import noise  # noqa: E402
import model_measure as mm  # noqa: E402
import pfdcp  # noqa: E402
import pfdcp_measure as pm  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
from decks import VCTRL_WIRES  # noqa: E402
from loop_full import check_log, cpu_seconds  # noqa: E402
from measure import MeasureError, figure, read_table, run_ngspice, run_solving_op, signoff_inputs  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.sampled import Transfer, Tuning  # noqa: E402
from model.spur import fitted_disturbance_spur, fitted_spur  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_model_case  # noqa: E402

CELLS = ("pfd", "pump", "filter", "vco", "divider", "bias", "comparator", "outbuf")
REF_HZ = 100e6
TARGETS = (2.73e9, 2.80e9, 2.87e9)
# words near an integer for the fractional spur, whose patterns put lines at 195 kHz and 24 kHz
SPUR_WORDS = (28 + 2 ** -9, 28 + 2 ** -12)
# ngspice runs at once, one thread each
PARALLEL = max(1, int(os.environ.get("MODEL_PARALLEL", "6")))
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Control input run
# The oscillator starts kicked at the lock point less half the ramp, and the swing settles while the
# control is held until RAMP_AT. The control then ramps up by RAMP_SPAN over RAMP_SEGMENT and back
# down over the same time, so its mean is the lock point. The control current, less that of a copy of
# the control path without the oscillator, is averaged over each tank period from FIT_FROM on. Its
# mean while held is the leakage, and the fit in model_measure.control_input separates the ramp's
# share from the slices' approach to their full capacitance (their gate resistors settle in about
# 32 ns) and from a slow drift. A step read over a few time constants would need several hundred ns.
# Segments of 60 ns read the control capacitance up to 0.65 % higher at fast and cost 80 s more.
RAMP_AT, RAMP_SEGMENT, RAMP_SPAN = 30e-9, 45e-9, 20e-3
CONTROL_STOP = RAMP_AT + 2 * RAMP_SEGMENT
FIT_FROM = 15e-9
# names of the control path in vco.testbench, copied without the oscillator for the bare current
CONTROL_PATH = ("vcontrol", "rsource", "xc2", "xw_pump_out", "xw_cmp_in")
DIVIDER_NODES = ("ap", "an", "c1", "a1", "a2", "a3")
DELAY_FROM = 20e-9

# pump points: up and down over the control window at code 16, and the up current at the codes beside it
TRIM_NOMINAL = 16
TRIM_BESIDE = (15, 17)

# filter admittance at vctrl, preset open
FILTER_SWEEP = "dec 20 10k 300meg"

# Divider ladder: every word 16 to 31 once, in a ring that jumps across the range
LADDER_WORDS = [28, 16, 31, 17, 30, 18, 29, 19, 27, 20, 26, 21, 25, 22, 24, 23, 28]
# Each rung costs 1 to 5 minutes of processor time. The ladder climbs no higher than LADDER_MOST,
# twice the row's 10 %, and starts there: a chain that divides right there reads LADDER_MOST, a floor
# of its headroom, after one rung. One that fails there goes down in 6 % steps to its first pass, and
# the bracket is then cut to 4 %. Starting at 14 and 18 % cost three rungs a corner where every corner
# divided right at 20 % (clean-clone CI run at b868310), and with a ceiling of 40 % the chain divided
# right there at tt and fast and up to 34.5 % at slow.
LADDER_MOST = 20.0
LADDER_FIRST = (LADDER_MOST,)
LADDER_RESOLUTION = 4.0
# A round's rungs run one at a time, and a rung that settles the round ends it (round_order).
# Every rung of a round but the lowest runs its first three words (28, 16 and 31, both ends of the
# range) before the whole ladder. A chain that counts one of them wrong has failed there, so such a
# rung costs about a quarter of a whole one. The short run is the whole run cut early, on the same
# ring, time step and sources. The lowest rung, the one most likely to pass, runs whole at once.
LADDER_SCREEN = 3
# Window watch in lock: three comparator clocks on the low tap, the tap change, three on the high
# tap and the change back, as the lock detector runs one check every WATCH_CYCLES reference cycles.
# The clock and taps come from kit buffers, and vctrl carries the filter and the oscillator's
# control input at the 2.80 GHz lock point, held there through 1 MOhm.
WATCH_CYCLES = 256
WATCH_CLOCKS = (25e-9, 35e-9, 45e-9, 65e-9, 75e-9, 85e-9)
WATCH_TAP_CHANGES = (55e-9, 95e-9)
WATCH_STOP = 220e-9
# the current drawn before the first clock is the comparator's steady input current, taken off
WATCH_BASELINE = (10e-9, 24e-9)
WATCH_EDGE = 50e-12
# The watch's charge goes into the model as a packet every 0.5 ns: whole-cycle means of the same run read
# its highest line 8 dB high at fast, since a kick and its return in one cycle then cancel, while 1, 0.5
# and 0.1 ns agree within 0.2 dB.
WATCH_SLICE = 0.5e-9

# controller cases that give the lock time (worst of the three words) and the spread
LOGIC_CASES = ("lock_at_27_3", "lock_at_28_0", "lock_at_28_7", "spread_on_deviation_and_rate")
ALL_WORDS = set(range(16, 32))


class Slots:
    """At most `count` ngspice runs at once, the waiting run of the lowest rank first."""

    def __init__(self, count):
        self.free = count
        self.queue = []
        self.condition = threading.Condition()
        self.order = itertools.count()
        self.closed = False

    def close(self):
        """Waiting runs give up, so that a failed bench ends once the running ones are done."""
        with self.condition:
            self.closed = True
            self.condition.notify_all()

    def run(self, rank, function, *args):
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.closed or (self.free > 0 and self.queue[0] == ticket))
            if self.closed:
                self.queue.remove(ticket)
                heapq.heapify(self.queue)
                self.condition.notify_all()
                raise MeasureError("the bench stopped before this run")
            heapq.heappop(self.queue)
            self.free -= 1
            self.condition.notify_all()
        try:
            return function(*args)
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


TUNING_REACH = 0.15


def control_points(vdd):
    """The model's tuning points: the vco bench's four and vmid +- 0.15 V, for the local fits about the
    lock points."""
    vmid = vdd / 2
    return sorted({vco.WINDOW_EDGE, vmid - TUNING_REACH, vmid - vco.GAIN_HALF, vmid + vco.GAIN_HALF,
                   vmid + TUNING_REACH, vdd - vco.WINDOW_EDGE})


# tuning curves

def tuning_curve(header, netlist, folder, vdd, band):
    points = control_points(vdd)
    files = vco.solve_band(header, netlist, folder, vdd, band, points)
    return np.array(points), np.array([vco.measure_run(Path(folder) / name, vctrl)["frequency"]
                                       for vctrl, name in zip(points, files)])


# control input and divider delay on the running oscillator

def control_deck(header, netlist, vdd, band, vctrl, data, solver=0):
    low, high = vctrl - RAMP_SPAN / 2, vctrl + RAMP_SPAN / 2
    turns = (RAMP_AT, RAMP_AT + RAMP_SEGMENT, CONTROL_STOP)
    source = f"pwl(0 {low:.6f} {turns[0]:g} {low:.6f} {turns[1]:g} {high:.6f} {turns[2]:g} {low:.6f})"
    lines = [f"oscillator control input, band {band}, vctrl {vctrl:.4f} V"]
    lines += vco.testbench(header, netlist, vdd, band, vco.KICK, low, solver)
    path = {line.split()[0]: index for index, line in enumerate(lines)
            if line.split() and line.split()[0] in CONTROL_PATH}
    if sorted(path) != sorted(CONTROL_PATH):
        raise MeasureError(f"the oscillator testbench lacks {', '.join(set(CONTROL_PATH) - set(path))}")
    words = lines[path["vcontrol"]].split()
    lines[path["vcontrol"]] = " ".join(words[:3] + [source])
    # the same path with no oscillator, whose current is taken off the control source's
    lines += ["", "* control path alone, for the current into the oscillator's control input"]
    for name in CONTROL_PATH:
        words = lines[path[name]].split()
        nodes = ["vctrl_bare" if node == "vctrl" else "vsource_bare" if node == "vsource" else node
                 for node in words[1:3]]
        lines.append(" ".join([words[0] + "_bare"] + nodes + words[3:]))
    saves = ["v(tankp)", "v(tankn)", "v(vctrl)", "i(vcontrol)", "i(vcontrol_bare)", "v(fb)"]
    saves += [f"v(xdivider.{node})" for node in DIVIDER_NODES]
    columns = ["tank", "v(vctrl)", "control_current", "v(fb)", "divider_cml"]
    columns += [f"divider_{node}" for node in DIVIDER_NODES[2:]]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", vco.FALLBACK_OFF[solver],
              f"save {' '.join(saves)}",
              f"tran {vco.FIRST:g} {CONTROL_STOP:g} 0 {vco.STEP:g}",
              "let tank = v(tankp) - v(tankn)",
              "let control_current = i(vcontrol_bare) - i(vcontrol)",
              "let divider_cml = v(xdivider.ap) - v(xdivider.an)",
              *[f"let divider_{node} = v(xdivider.{node})" for node in DIVIDER_NODES[2:]],
              f"wrdata {data} {' '.join(columns)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def control_run(header, netlist, folder, vdd, band, vctrl):
    name = f"control_b{band}_v{round(vctrl * 1000)}"
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    decks = [control_deck(header, netlist, vdd, band, vctrl, data.name, solver) for solver in range(len(vco.SOLVERS))]
    check_log(run_solving_op(decks, folder, name), name)
    return data


def control_point(data, vdd, vctrl):
    names = ["time", "tank", "v(vctrl)", "control_current", "v(fb)", "divider_cml"]
    names += [f"divider_{node}" for node in DIVIDER_NODES[2:]]
    table = loop_measure.read_run(data, names)
    time, tank = table["time"], table["tank"]
    middles, current = mm.period_means(time, table["control_current"], tank, FIT_FROM)
    slope = RAMP_SPAN / RAMP_SEGMENT
    capacitance, leakage, tau = mm.control_input(middles, current, [RAMP_AT, RAMP_AT + RAMP_SEGMENT], [slope, -slope])
    _, control = mm.period_means(time, table["v(vctrl)"], tank, RAMP_AT)
    if abs(float(np.mean(control)) - vctrl) > vco.CONTROL_ERROR:
        raise MeasureError(f"{data.name}: vctrl averages {np.mean(control):.4f} V over the ramp, not {vctrl:.4f} V")
    stages = [loop_measure.rising_edges(time, tank, 0.0),
              loop_measure.rising_edges(time, table["divider_cml"], 0.0),
              loop_measure.rising_edges(time, table["divider_c1"], vdd / 2),
              loop_measure.rising_edges(time, table["divider_a1"], vdd / 2),
              loop_measure.rising_edges(time, table["divider_a2"], vdd / 2),
              loop_measure.falling_edges(time, table["divider_a3"], vdd / 2),
              loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)]
    return {
        "capacitance": capacitance,
        "leakage": leakage,
        "settling": tau,
        "frequency": loop_measure.window_frequency(time, tank, RAMP_AT, CONTROL_STOP),
        "divider_delay": loop_measure.chain_delay(stages, DELAY_FROM, CONTROL_STOP),
    }


# pump currents

def pump_keys(vdd):
    window = (vco.WINDOW_EDGE, vdd / 2, vdd - vco.WINDOW_EDGE)
    keys = [(side, vout, TRIM_NOMINAL) for side in ("up", "dn") for vout in window]
    return keys + [("up", vdd / 2, code) for code in TRIM_BESIDE]


def pump_deck(header, netlist, vdd):
    controls = ["up", "upb", "dn", "dnb"] + [f"trim{bit}" for bit in range(5)] + ["trim_mode", "pump_en", "bias_en"]
    lines = ["pump output currents, up or down held on",
             f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{os.path.expandvars(STDCELLS)}\"",
             ".options method=trap", "", f"vsupply vdd 0 {vdd:.4f}", "", "* static controls, each from a kit buffer"]
    for name in controls:
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name}_in 1k",
                  f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_1"]
    lines += ["", "* bias block, its other outputs into their consumers' diodes (estimated)",
              "xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias"]
    lines += [f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u"
              for name in ("pfd", "vco", "div", "cmp", "buf")]
    lines += ["",
              "xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode pump_en ib_pump vmid out tcap vdd 0 pump",
              "* detector outputs and the comparator input on tcap, estimated",
              "xw_up up 0 cparasitic c=3f", "xw_upb upb 0 cparasitic c=3f", "xw_dn dn 0 cparasitic c=3f",
              "xw_dnb dnb 0 cparasitic c=3f", "xw_tcap tcap 0 cparasitic c=10f",
              "* output held by a source that reads the pump's current",
              f"vhold out 0 {vdd / 2:.4f}", "", ".control", "set num_threads=1"]
    for side, vout, code in pump_keys(vdd):
        levels = {"up": side == "up", "upb": side != "up", "dn": side == "dn", "dnb": side != "dn",
                  "pump_en": True, "bias_en": True, "trim_mode": False}
        levels |= {f"trim{bit}": bool(code >> bit & 1) for bit in range(5)}
        lines += [f"alter v{name} dc={vdd if level else 0:.4f}" for name, level in levels.items()]
        lines += [f"alter vhold dc={vout:.4f}", "op", "let current = i(vhold)", "let reference = v(ib_pump)",
                  f"echo \"pump_point {side} {vout:.4f} {code} $&current\"",
                  "echo \"pump_reference $&reference\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_currents(header, netlist, folder, vdd):
    log = run_ngspice(pump_deck(header, netlist, vdd), folder, "pump")
    points = mm.pump_points(log, pump_keys(vdd))
    result = {}
    for (side, vout, code), current in points.items():
        # i(vhold) is the current that the pump drives into the held output
        result[(side, vout, code)] = current if side == "up" else -current
    low = [key for key, current in result.items() if not 5e-6 < current < 100e-6]
    if low:
        raise MeasureError(f"pump currents outside 5 to 100 uA at {low}: the bias or a source is off")
    return result


# detector and pump charge against phase

def sweep_run(header, netlist, folder, vdd, branch, reach=None, hold=None):
    """One branch of the phase sweep from zero, two cycles a phase, the last one measured; with reach,
    only the phases within it. The pump's output is held at vdd/2, or at hold."""
    rising, falling = pfdcp.sweep_branches()
    if reach is not None:
        rising, falling = rising[np.abs(rising) <= reach], falling[np.abs(falling) <= reach]
    phases = rising if branch == "ref" else np.concatenate(([0.0], falling))
    per_cycle = np.repeat(phases, pfdcp.CYCLES_PER_PHASE)
    refs = pfdcp.FIRST_EDGE + pfdcp.PERIOD * np.arange(len(per_cycle))
    held = vdd / 2 if hold is None else hold
    hold = [line.replace("{vdd/2}", f"{held:.4f}").replace("at vdd/2", f"at {held:.4f} V") for line in pfdcp.HOLD]
    deck = pfdcp.testbench(header, netlist, vdd, pfdcp.fb_wave(refs + per_cycle, vdd), hold, refs[-1] + pfdcp.PERIOD,
                           ["i(vhold)"])
    name = f"sweep_{branch}" + ("" if reach is None else f"_{round(reach * 1e12)}ps")
    pfdcp.run(name, deck, folder)
    table = read_table(Path(folder) / f"{name}.txt")
    measured = np.arange(pfdcp.CYCLES_PER_PHASE - 1, len(per_cycle), pfdcp.CYCLES_PER_PHASE)
    charges = pm.cycle_charges(table["time"], table["i(vhold)"], refs[measured], per_cycle[measured], pfdcp.PERIOD,
                               pfdcp.GUARD)
    return per_cycle[measured], charges


def charge_table(branches):
    phases = np.concatenate([phases for phases, _ in branches])
    charges = np.concatenate([charges for _, charges in branches])
    phases, index = np.unique(phases, return_index=True)
    return phases, charges[index]


# loop filter

def filter_deck(header, netlist, vdd, data):
    return "\n".join([
        "loop filter admittance at vctrl, preset open",
        f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{os.path.expandvars(STDCELLS)}\"",
        "", f"vsupply vdd 0 {vdd:.4f}",
        "* preset and bias enable from kit buffers",
        "vpreset preset_src 0 0", "rpreset preset_src preset_in 1k", "xbuf_preset preset preset_in vdd 0 sg13g2_buf_1",
        f"vbias_en bias_en_src 0 {vdd:.4f}", "rbias_en bias_en_src bias_en_in 1k",
        "xbuf_bias_en bias_en bias_en_in vdd 0 sg13g2_buf_1",
        "xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias",
        *[f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u"
          for name in ("pfd", "pump", "vco", "div", "cmp", "buf")],
        "xfilter vctrl preset vmid vdd 0 filter",
        "* vctrl driven at vmid with a small signal, its source reading the current",
        f"vprobe vctrl 0 dc {vdd / 2:.4f} ac 1",
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac {FILTER_SWEEP}",
        "let hertz = real(frequency)",
        "let conductance = -real(i(vprobe))",
        "let susceptance = -imag(i(vprobe))",
        f"wrdata {data} hertz conductance susceptance",
        ".endc", ".end", ""])


def filter_run(header, netlist, folder, vdd):
    deck = filter_deck(header, netlist, vdd, "filter_ac.txt")
    run_ngspice(deck, folder, "filter_ac")
    table = read_table(Path(folder) / "filter_ac.txt")
    for name in ("hertz", "conductance", "susceptance"):
        if name not in table:
            raise MeasureError(f"filter_ac.txt has no column {name}")
    return mm.filter_parts(table["hertz"], table["conductance"] + 1j * table["susceptance"])


# window watch

def watch_deck(header, netlist, vdd, band, vctrl, data):
    def pulses(times, high):
        points = ["0 0"]
        for start in times:
            points += [f"{start:.4e} 0", f"{start + WATCH_EDGE:.4e} {vdd:.4f}",
                       f"{start + high:.4e} {vdd:.4f}", f"{start + high + WATCH_EDGE:.4e} 0"]
        return "pwl(" + " ".join(points) + ")"

    def steps(start_high):
        level, points = start_high, [f"0 {vdd if start_high else 0:.4f}"]
        for change in WATCH_TAP_CHANGES:
            points += [f"{change:.4e} {vdd if level else 0:.4f}"]
            level = not level
            points += [f"{change + WATCH_EDGE:.4e} {vdd if level else 0:.4f}"]
        return "pwl(" + " ".join(points) + ")"

    bits = ["logic1" if band >> bit & 1 else "logic0" for bit in range(4)]
    lines = [f"window watch on vctrl at {vctrl:.4f} V, band {band}",
             f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{os.path.expandvars(STDCELLS)}\"",
             "", f"vsupply vdd 0 {vdd:.4f}",
             "", "* static levels, the preset and the oscillator's enable off",
             f"vhigh high_src 0 {vdd:.4f}", "rhigh high_src high_in 1k", "xhigh logic1 high_in vdd 0 sg13g2_buf_1",
             "vlow low_src 0 0", "rlow low_src low_in 1k", "xlow logic0 low_in vdd 0 sg13g2_buf_1",
             "", "* clock and taps through 100 Ohm into kit buffers, taps changed where a clock is skipped",
             f"vclock clock_src 0 {pulses(WATCH_CLOCKS, 5e-9)}", "rclock clock_src clock_in 100",
             "xbuf_clock clk clock_in vdd 0 sg13g2_buf_1", "xw_clk clk 0 cparasitic c=5f",
             f"vtap0 tap0_src 0 {steps(True)}", "rtap0 tap0_src tap0_in 100",
             "xbuf_tap0 tap0 tap0_in vdd 0 sg13g2_buf_1", "xw_tap0 tap0 0 cparasitic c=5f",
             f"vtap1 tap1_src 0 {steps(False)}", "rtap1 tap1_src tap1_in 100",
             "xbuf_tap1 tap1 tap1_in vdd 0 sg13g2_buf_1", "xw_tap1 tap1 0 cparasitic c=5f",
             "", "* bias block, its other outputs into their consumers' diodes (estimated)",
             "xbias logic1 ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias",
             *[f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u" for name in ("pfd", "pump", "div", "buf")],
             "xw_cmp ib_cmp 0 cparasitic c=10f", "xw_vmid vmid 0 cparasitic c=40f",
             "xw_vlow vlow 0 cparasitic c=15f", "xw_vhigh vhigh 0 cparasitic c=15f",
             "", "* vctrl: the filter with its preset off and the oscillator's control input, idle on its coil",
             f"vset set 0 {vctrl:.4f}", "rset set vctrl 1meg",
             "xfilter vctrl logic0 vmid vdd 0 filter",
             f"xvco tankp tankn vctrl {' '.join(bits)} vmid logic0 ib_vco vdd 0 vco",
             "xcoil tankp tankn vdd coil",
             "* pump output and route, estimated", "xw_vctrl vctrl 0 cparasitic c=30f",
             "", "* the ammeter takes the comparator's charge and that of tcap, held at vctrl by the pump's hold switch",
             "vkick vctrl vctrl_pin 0", "rtcap vctrl_pin tcap 2k", "xc_tcap tcap 0 cparasitic c=0.5p",
             "xcmp vctrl_pin tcap vmid vlow vhigh tap0 tap1 clk ib_cmp out vdd 0 comparator",
             "* a controller flip-flop input and its route, estimated", "xw_out out 0 cparasitic c=10f",
             "", "* Gear, as the comparator bench runs this load: trapezoidal steps stopped on a falling clock edge",
             "* once the varactors sat on vctrl.",
             ".options method=gear",
             "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {WATCH_STOP:g} 0 10p",
             f"wrdata {data} v(clk) i(vkick) v(vctrl) v(out)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def watch_run(header, netlist, folder, vdd, band, vctrl):
    deck = watch_deck(header, netlist, vdd, band, vctrl, "window_watch.txt")
    (Path(folder) / "window_watch.txt").unlink(missing_ok=True)
    run_ngspice(deck, folder, "window_watch")
    table = read_table(Path(folder) / "window_watch.txt")
    for name in ("time", "v(clk)", "i(vkick)", "v(vctrl)", "v(out)"):
        if name not in table:
            raise MeasureError(f"window_watch.txt has no column {name}")
    return table


# divider ladder

def divider_run(header, netlist, folder, vdd, fin, screen):
    """Whether the divider counts every word right at one input frequency, and why not."""
    if screen:
        passed, why = divider_words(header, netlist, folder, vdd, fin, LADDER_SCREEN)
        if not passed:
            return False, f"in the first {LADDER_SCREEN} words, {why}"
    return divider_words(header, netlist, folder, vdd, fin, len(LADDER_WORDS))


def ladder_deck(header, netlist, vdd, fin, words, table):
    """The ladder's deck at one input frequency, run until the first WORDS words have passed."""
    stop = divider.SYNC_RELEASE + (sum(LADDER_WORDS[:words]) + 40) / fin
    return divider.deck(header, netlist, LADDER_WORDS, fin, stop, vdd, table)


def divider_words(header, netlist, folder, vdd, fin, words):
    """Whether the divider counts the first WORDS words of the ladder right, and why not."""
    whole = words == len(LADDER_WORDS)
    name = f"divider_{round(fin / 1e6)}mhz" + ("" if whole else "_first")
    table = f"{name}.txt"
    run_ngspice(ladder_deck(header, netlist, vdd, fin, words, table), folder, name)
    data = read_table(Path(folder) / table)
    # A chain past its speed leaves fb edges that the judging cannot read as periods, and that
    # is a failure of the chain at this frequency.
    try:
        counts, commands, _, _ = divider.judge(data, vdd)
    except MeasureError as error:
        return False, str(error)
    errors, wrong = divider_measure.ratio_errors(counts, commands)
    if errors:
        return False, f"{errors} periods wrong, first {wrong[0][1]} cycles for word {wrong[0][2]}"
    seen = set(commands.tolist())
    if whole and not ALL_WORDS <= seen:
        raise MeasureError(f"{name}: the run reached only the words {sorted(seen)}")
    return True, f"{len(counts)} periods right"


def main():
    header, netlist, folder = signoff_inputs()
    measure.NICENESS = measure.CHAIN_NICENESS
    vco.check_cells(netlist)
    pfdcp.check_netlist(netlist)
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    start = (cpu_seconds(), clock.monotonic())
    slots = Slots(PARALLEL)
    pool = ThreadPoolExecutor(max_workers=64)
    try:
        measure_and_fit(header, netlist, folder, vdd, slots, pool, start)
    finally:
        slots.close()
        pool.shutdown()


def measure_and_fit(header, netlist, folder, vdd, slots, pool, start):
    vmid = vdd / 2

    def submit(rank, function, *args):
        return pool.submit(slots.run, rank, function, *args)

    # Every run goes in at once, ranked so that the divider ladder's rounds, which wait for each
    # other, and the runs that wait for the tuning curves go first.
    bands = {band: submit(0 if band == 0 else 2, tuning_curve, header, netlist, folder, vdd, band)
             for band in range(vco.BANDS)}
    sweeps = [submit(3, sweep_run, header, netlist, folder, vdd, branch) for branch in ("ref", "fb")]
    pump = submit(3, pump_currents, header, netlist, folder, vdd)
    filter_parts = submit(3, filter_run, header, netlist, folder, vdd)

    def divider_ladder():
        """Headroom rounds over the top band at the top of the window, each waiting for the last."""
        _, top_curve = bands[0].result()
        top = float(top_curve[-1])
        ladder = []
        while rounds := mm.next_ladder(ladder, top, first=LADDER_FIRST, resolution=LADDER_RESOLUTION,
                                        most=LADDER_MOST):
            lowest = top * (1 + min(rounds) / 100)
            order, ends_on = mm.round_order(ladder, rounds, top)
            for headroom in order:
                fin = top * (1 + headroom / 100)
                passed, why = submit(0, divider_run, header, netlist, folder, vdd, fin, fin > lowest).result()
                print(f"# divider at {fin / 1e9:.4f} GHz ({100 * (fin / top - 1):.2f} % over the top): "
                      f"{'right' if passed else 'wrong'}, {why}", flush=True)
                ladder.append((fin, passed))
                if passed == ends_on:
                    break
        return top, ladder

    headroom_runs = pool.submit(divider_ladder)

    # lock points
    curves = {band: future.result() for band, future in bands.items()}
    highest = max(curves, key=lambda band: curves[band][1][-1])
    if highest != 0:
        raise MeasureError(f"band {highest}, not band 0, runs highest at the top of the window")
    locks = []
    for target in TARGETS:
        band, at_mid = mm.pick_band(curves, vmid, target)
        vctrl, kvco = mm.lock_point(*curves[band], target)
        locks.append({"target": target, "band": band, "vctrl": vctrl, "kvco": kvco, "vmid_frequency": at_mid[band]})
    controls = [submit(1, control_run, header, netlist, folder, vdd, lock["band"], lock["vctrl"]) for lock in locks]
    watch = submit(3, watch_run, header, netlist, folder, vdd, locks[1]["band"], locks[1]["vctrl"])
    # The noise sources run their own two processes beside the bench's, in the band of the 2.80 GHz lock point.
    noise_sources = pool.submit(noise.sources, header, netlist, folder / "noise", vdd, locks[1]["band"], 2)
    for lock, run in zip(locks, controls):
        lock.update(control_point(run.result(), vdd, lock["vctrl"]))

    # detector and pump
    phases, charges = charge_table([sweep.result() for sweep in sweeps])
    near = np.abs(phases) <= 1e-9 * (1 + 1e-9)
    icp, _ = pm.line_fit(phases[near], charges[near])
    if not icp > 0:
        raise MeasureError(f"the net charge falls as ref leads, slope {icp:.3g} A")
    with open(folder / "pfdcp_charge.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_ns", "charge_fc"])
        writer.writerows([f"{phase * 1e9:.4f}", f"{charge * 1e15:.5f}"] for phase, charge in zip(phases, charges))
    pump_points = pump.result()

    def pump_at(side, vout, code):
        return pump_points[(side, round(vout, 4), code)]
    r1, c1, c2_drawn = filter_parts.result()
    top, ladder = headroom_runs.result()

    # fitted loops
    delay = float(np.mean([lock["divider_delay"] for lock in locks]))
    loops = []
    for lock in locks:
        lock["c2"] = c2_drawn + lock["capacitance"] + VCTRL_WIRES
        loop = Loop(fref=REF_HZ, ratio=lock["target"] / REF_HZ, kvco=lock["kvco"], icp=icp, r1=r1, c1=c1,
                    c2=lock["c2"], delay=delay)
        lock["bandwidth"], lock["peaking_db"] = loop.bandwidth(), loop.peaking_db()
        loops.append(loop)

    # random jitter, an estimate from .noise and the oscillator's impulse sensitivity
    labels = [f"{lock['target'] / 1e9:.2f}" for lock in locks]
    jitter = noise.estimate(header, netlist, folder, vdd, list(zip(labels, loops)), locks[1]["band"],
                            noise=noise_sources.result())

    headroom = mm.headroom_pct(ladder, top)
    figure("bandwidth_min_mhz", min(lock["bandwidth"] for lock in locks) / 1e6)
    figure("bandwidth_max_mhz", max(lock["bandwidth"] for lock in locks) / 1e6)
    figure("peaking_db", max(lock["peaking_db"] for lock in locks))
    figure("divider_headroom_pct", headroom)
    # 1 where the chain divided right at the ladder's ceiling, so that the headroom is a floor
    figure("divider_headroom_at_ceiling", int(headroom >= LADDER_MOST - mm.LADDER_CLOSE))
    figure("divider_top_ghz", mm.highest_dividing(ladder) / 1e9)
    figure("oscillator_top_ghz", top / 1e9)
    for lock in locks:
        tag = f"{round(lock['target'] / 1e7)}"
        figure(f"band_{tag}", lock["band"])
        figure(f"lock_vctrl_{tag}_v", lock["vctrl"])
        figure(f"kvco_{tag}_mhz_per_v", lock["kvco"] / 1e6)
        figure(f"c2_{tag}_pf", lock["c2"] * 1e12)
        figure(f"bandwidth_{tag}_mhz", lock["bandwidth"] / 1e6)
        figure(f"peaking_{tag}_db", lock["peaking_db"])
        figure(f"control_capacitance_{tag}_pf", lock["capacitance"] * 1e12)
        figure(f"control_leakage_{tag}_na", lock["leakage"] * 1e9)
        figure(f"control_frequency_{tag}_ghz", lock["frequency"] / 1e9)
    figure("control_capacitance_pf", locks[1]["capacitance"] * 1e12)
    figure("control_leakage_na", locks[1]["leakage"] * 1e9)
    figure("icp_ua", icp * 1e6)
    window = {"low": vco.WINDOW_EDGE, "mid": vmid, "high": vdd - vco.WINDOW_EDGE}
    for side in ("up", "dn"):
        for place, vout in window.items():
            figure(f"icp_{side}_{place}_ua", pump_at(side, vout, TRIM_NOMINAL) * 1e6)
    trim_step = mm.trim_step_pct(pump_at("up", vmid, TRIM_BESIDE[0]), pump_at("up", vmid, TRIM_NOMINAL),
                                 pump_at("up", vmid, TRIM_BESIDE[1]), TRIM_BESIDE[1] - TRIM_BESIDE[0])
    figure("trim_step_pct", trim_step)
    figure("r1_kohm", r1 / 1e3)
    figure("c1_pf", c1 * 1e12)
    figure("c2_drawn_pf", c2_drawn * 1e12)
    figure("divider_delay_ps", delay * 1e12)
    # Random jitter is an estimate (no periodic noise analysis in ngspice), the worst of the three
    # lock points. The modulator's quantisation jitter is printed beside it and is not part of it.
    worst = max(jitter, key=lambda label: jitter[label]["total"])
    figure("rj_ps", jitter[worst]["total"] * 1e12)
    for label, result in jitter.items():
        tag = label.replace(".", "")
        for name, value in result.items():
            figure(f"rj_{tag}_{name}_ps", value * 1e12)
    figure("quantisation_jitter_ps", max(result["quantisation"] for result in jitter.values()) * 1e12)

    inputs = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd_v": vdd,
        "fref_hz": REF_HZ,
        "tuning": {str(band): {"vctrl_v": curve[0].tolist(), "frequency_hz": curve[1].tolist()}
                   for band, curve in curves.items()},
        "oscillator_top_hz": top,
        "lock_points": [{key: lock[key] for key in ("target", "band", "vctrl", "kvco", "vmid_frequency", "capacitance",
                                                     "leakage", "settling", "frequency", "divider_delay", "c2",
                                                     "bandwidth", "peaking_db")} for lock in locks],
        "icp_a": icp,
        "charge_table": {"phase_s": phases.tolist(), "charge_c": charges.tolist()},
        "pump_a": [{"side": side, "vout_v": vout, "code": code, "current_a": current}
                   for (side, vout, code), current in sorted(pump_points.items())],
        "trim_step_pct": trim_step,
        "r1_ohm": r1,
        "c1_f": c1,
        "c2_drawn_f": c2_drawn,
        "vctrl_wires_f": VCTRL_WIRES,
        "divider_delay_s": delay,
        "divider_ladder": [{"frequency_hz": fin, "passed": passed} for fin, passed in sorted(ladder)],
        "divider_headroom_pct": headroom,
    }
    (folder / "model_inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")
    fractional_spur_rows(inputs)
    watch_spur_rows(inputs, watch.result(), vdd)
    controller_rows(folder, inputs)
    figure("cpu_s", cpu_seconds() - start[0], 4)
    figure("wall_s", clock.monotonic() - start[1], 4)


def fractional_spur_rows(inputs):
    """Highest line of the model's output phase, spread off and dither on, at words near an integer, in the
    band and lock point of 2.80 GHz with the measured detector-and-pump table."""
    lock = min(inputs["lock_points"], key=lambda point: abs(point["target"] - 2.8e9))
    curve = inputs["tuning"][str(lock["band"])]
    tuning = Tuning(np.array(curve["vctrl_v"]), np.array(curve["frequency_hz"]))
    table = inputs["charge_table"]
    transfer = Transfer(np.array(table["phase_s"]), np.array(table["charge_c"]))
    levels = []
    for word in SPUR_WORDS:
        level, offset = fitted_spur(tuning, transfer, inputs["fref_hz"], inputs["r1_ohm"], inputs["c1_f"], lock["c2"],
                                    lock["leakage"], inputs["divider_delay_s"], lock["vctrl"], word)
        print(f"# fractional spur at word {word:.6f}: {level:.1f} dBc at {offset / 1e3:.1f} kHz", flush=True)
        levels.append(level)
    figure("frac_spur_dbc", max(levels))


def watch_spur_rows(inputs, table, vdd):
    """Lines of the model's output phase at the 2.80 GHz lock point, word 28 and dither off, while the
    window watch draws from vctrl the charge that the watch run measured, once every WATCH_CYCLES cycles."""
    period = 1 / inputs["fref_hz"]
    times, charges, net = mm.watch_packets(table["time"], table["i(vkick)"], table["v(clk)"], vdd / 2, period,
                                           WATCH_BASELINE, WATCH_SLICE)
    if times[-1] >= WATCH_CYCLES * period:
        raise MeasureError(f"the watch run covers more than the {WATCH_CYCLES} cycles between checks")
    inside = (table["time"] >= WATCH_BASELINE[0]) & (table["time"] <= WATCH_BASELINE[1])
    held = float(np.mean(table["v(vctrl)"][inside]))
    peak = float(np.max(np.abs(table["v(vctrl)"][table["time"] > WATCH_BASELINE[1]] - held)))
    lock = min(inputs["lock_points"], key=lambda point: abs(point["target"] - 2.8e9))
    curve = inputs["tuning"][str(lock["band"])]
    tuning = Tuning(np.array(curve["vctrl_v"]), np.array(curve["frequency_hz"]))
    charge_table = inputs["charge_table"]
    transfer = Transfer(np.array(charge_table["phase_s"]), np.array(charge_table["charge_c"]))
    word = lock["target"] / inputs["fref_hz"]
    level, offset, first = fitted_disturbance_spur(
        tuning, transfer, inputs["fref_hz"], inputs["r1_ohm"], inputs["c1_f"], lock["c2"], lock["leakage"],
        inputs["divider_delay_s"], lock["vctrl"], word, times, charges, WATCH_CYCLES)
    print(f"# window watch at {lock['vctrl']:.4f} V: net {net * 1e15:.4f} fC, largest change of vctrl "
          f"{peak * 1e3:.3f} mV; lines of the output phase at word {word:g}: first {first:.1f} dBc at "
          f"{inputs['fref_hz'] / WATCH_CYCLES / 1e3:.1f} kHz, highest {level:.1f} dBc at {offset / 1e3:.1f} kHz",
          flush=True)
    figure("watch_charge_fc", net * 1e15)
    figure("watch_peak_mv", peak * 1e3)
    figure("watch_spur_dbc", level)


def controller_rows(folder, inputs):
    """Lock time and spread from the controller's RTL in Icarus, closed around the plant fitted here.

    The lock time is the worst of the three words and of the worst path: the pump's balance near the end
    of the trim's range with a target half-way between two bands, fb in phase, half a period late, and with the
    bands slowed or sped up by 0.7 of a step while the search counts its chosen code."""
    # The window taps and the comparator's kickback are the bias and comparator benches' figures, which the
    # committed plant case of this corner carries.
    committed = ROOT / "tests" / "cases" / f"model_{inputs['corner']}.json"
    try:
        carried = json.loads(committed.read_text())
        window, comparator = carried["window"], carried["comparator"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise MeasureError(f"no window taps or kickback in {committed}: {error!r}") from None
    case = make_model_case.make_case(inputs, f"the model bench's run at {inputs['corner'] or 'its corner'}", window,
                                     comparator)
    case_file = folder / "plant_case.json"
    case_file.write_text(json.dumps(case, indent=1) + "\n")
    lock_cases = {"lock_at_27_3": "27_3", "lock_at_28_0": "28_0", "lock_at_28_7": "28_7",
                  "lock_worst_path_in_phase": "worst_0ns", "lock_worst_path_half_period_late": "worst_5ns",
                  "lock_worst_path_drift_in_search": "worst_drift",
                  "lock_worst_path_speed_up_in_search": "worst_speed_up"}
    cases = list(lock_cases) + ["spread_on_deviation_and_rate"]
    passed, found = logic.model_cases(folder, case_file, cases=cases)
    for name in cases:
        if name not in passed:
            raise MeasureError(f"the controller bench did not run {name}")
        print(f"# controller case {name}: {'passed' if passed[name] else 'FAILED'}", flush=True)
    figure("logic_failures", sum(not ok for ok in passed.values()))
    # the figures of a failed case are not printed, so its row has no value
    if all(passed[name] for name in lock_cases):
        figure("lock_time_us", max(found[f"lock_time_{tag}_us"] for tag in lock_cases.values()))
    if passed["spread_on_deviation_and_rate"]:
        figure("spread_dev_mhz", found["spread_deviation_mhz"])
        figure("spread_rate_khz", found["spread_rate_khz"])
        figure("peak_reduction_db", found["peak_reduction_db"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
