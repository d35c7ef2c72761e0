"""Oscillator of the loop on its own corner: band, tuning curve, divider delay and control input."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loop_measure
from loop_full import bits, check_log, deck_start
from measure import MeasureError, run_solving_op

# the divider's ratio 28 while the oscillator runs open
OPEN_RATIO_BITS = {"p0": 0, "p1": 0, "p2": 1, "p3": 1}
# divider restart released, with a 60 ps edge
SYNC_OFF, SYNC_EDGE = 0.3e-9, 60e-12
# first time step, as in the whole loop deck
FIRST = 1e-12
STEP = 7e-12
# ngspice runs at once, one thread each (LOOP_PARALLEL sets another number). The typical corner's
# bench carries the hold run as well, so it takes more of the machine while its oscillator is measured.
PARALLEL = max(1, int(os.environ.get("LOOP_PARALLEL", "8" if os.environ.get("SIGNOFF_CORNER") == "tt" else "5")))

# band search: a short run from a swing near the steady one, read once the slowest start is over
SEARCH_STOP, SEARCH_FROM = 45e-9, 30e-9
# Tuning points: three read windows once the tail gate's filter and the swing have nearly settled
# (about 100 ns together), then a 10 mV step of the control for its capacitance. The readings are
# carried to their final values from the three windows, and the last two windows are the drift check.
# Windows read from 125 ns on left up to 90 ppm to extrapolate, and a noisy extrapolation put one
# tuning point 216 ppm off and the fit 168 ppm off at tt, so they read from 150 ns. The transistor
# runs start where the core's own calibration run reaches the target, so they take only the curve's
# gain from these points. Read from 150 ns, the local points of a tt run that read them from 300 ns
# moved by 2.3 and 8.8 ppm and the gain between them by 0.3 %.
READ = (150e-9, 183e-9, 216e-9, 250e-9)
CONTROL_STEP_AT, CONTROL_STEP = READ[-1] + 1e-9, 10e-3
CHARGE_TO = CONTROL_STEP_AT + 30e-9
TUNING_STOP = CHARGE_TO + 1e-9
# From 33 ns windows a decay of about 100 ns keeps a share near 0.72 from one window to the next, so
# a larger share is read noise and not a decay.
SETTLED_SHARE = 0.85
# largest frequency change between the two read windows
DRIFT_LIMIT_PPM = 30.0
# Start near a zero crossing of the tank with a current in the coil. The operating point that holds the
# tank nodes apart by 16 mV drives about 6 mA through the coil's series resistance (about 1.2 Ohm),
# which starts the tank at about a third of its swing with its other nodes in step. A start at a
# peak of the swing drives the full swing's current instead, some 0.2 A, and the first time steps stall.
COIL_START = 8e-3
SLICES = [f"xslice{index}" for index in range(1, 7)]
GATES = [f"{slice_}.{side}" for slice_ in SLICES for side in ("gatep", "gaten")]

OSCILLATOR = """
vsupply vdd 0 {vdd}
vhigh logic_high 0 {vdd}

* Control through 1 kOhm into the loop filter, preset off. At the 2f ripple of the tank 1 kOhm is
* some 80 times C2's impedance, so the ripple sees the filter as in the loop.
vcontrol control_source 0 pwl(0 {vctrl} {step_at} {vctrl} {step_end} {vctrl_stepped})
rcontrol control_source vctrl 1k
xfilter vctrl preset_b vmid vdd 0 filter
* estimated load of the pump output and the comparator input on vctrl
xload_vctrl vctrl 0 cparasitic c=30f

* The same control path with no oscillator. Its current is taken from the main one, which leaves
* the oscillator's control input alone.
vbare bare_source 0 pwl(0 {vctrl} {step_at} {vctrl} {step_end} {vctrl_stepped})
rbare bare_source vctrl_bare 1k
xfilter_bare vctrl_bare preset_b vmid vdd 0 filter
xload_bare vctrl_bare 0 cparasitic c=30f

* controls through kit buffers, as in the core
{buffers}

xbias en_b ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias
* estimated loads for the bias outputs of the detector, pump and comparator: their input diodes
xload_pfd ib_pfd ib_pfd 0 0 sg13_lv_nmos w=2u l=1u
xload_pump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u

xtank vctrl band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b
+ ib_vco ib_div ib_buf clk_out fb_div vdd 0 oro_spread_core_tank
* as in the core: the detector input and the kit buffer to the logic on fb_div
xbuf_fb fb fb_div vdd 0 sg13g2_buf_1
xw_fb fb_div 0 cparasitic c=8f
xload_fb_pfd fb_div 0 cparasitic c=5f
* estimated loads: the clock tree input on the output, a logic input on fb
cclk_out clk_out 0 100f
xload_fb fb 0 cparasitic c=5f

.ic v(xtank.tankp)={tank_p} v(xtank.tankn)={tank_n} v(vctrl)={vctrl} v(xfilter.c1top)={vctrl}
+ v(vctrl_bare)={vctrl} v(xfilter_bare.c1top)={vctrl}
* KLU: 1.25 to 1.5 times faster here, and the tuning point at tt, vmid read within 0.5 ppm of the default solver's
.options method=trap klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {saves}
tran {first} {stop} 0 {step}
{lets}
wrdata {data} {columns}
.endc
.end
"""

DIVIDER_NODES = ["ap", "an", "c1", "a1", "a2", "a3"]


def oscillator_deck(header, netlist, vdd, band, vctrl, stop, data, tuning):
    levels = bits(band, ["band0", "band1", "band2", "band3"]) | OPEN_RATIO_BITS
    levels |= {"en": 1, "out_en": 1, "preset": 0}
    buffers = "\n".join(f"xbuf_{name} {name}_b {'logic_high' if level else '0'} vdd 0 sg13g2_buf_1"
                        for name, level in levels.items())
    # The divider is held in restart at the operating point and released at SYNC_OFF. At ff, 1.26 V,
    # -40 C a free divider left both solvers with a singular matrix at its clock inputs in band 8.
    buffers += (f"\nvsync sync_source 0 pwl(0 {vdd} {SYNC_OFF} {vdd} {SYNC_OFF + SYNC_EDGE} 0)"
                "\nxbuf_sync sync_b sync_source vdd 0 sg13g2_buf_1")
    lets = ["let tank = v(xtank.tankp) - v(xtank.tankn)", "let common = (v(xtank.tankp) + v(xtank.tankn)) / 2"]
    columns = ["tank", "common", "v(vctrl)"]
    saves = ["v(xtank.tankp)", "v(xtank.tankn)", "v(vctrl)"]
    if tuning:
        for node in ("tankp", "tankn"):
            lets.append(f"let {node} = v(xtank.{node})")
            columns.append(node)
        for node in ("a", "b"):
            lets.append(f"let coil_{node} = v(xtank.xcoil.{node})")
            saves.append(f"v(xtank.xcoil.{node})")
            columns.append(f"coil_{node}")
        for index, gate in enumerate(GATES):
            lets.append(f"let gate{index} = v(xtank.xvco.{gate})")
            saves.append(f"v(xtank.xvco.{gate})")
            columns.append(f"gate{index}")
        lets.append("let tailgate = v(xtank.xvco.tailgate)")
        lets.append("let control_current = i(vcontrol) - i(vbare)")
        saves += ["v(xtank.xvco.tailgate)", "i(vcontrol)", "i(vbare)", "v(fb_div)"]
        columns += ["tailgate", "control_current", "v(fb_div)"]
        for node in DIVIDER_NODES:
            saves.append(f"v(xtank.xdivider.{node})")
        lets.append("let divider_cml = v(xtank.xdivider.ap) - v(xtank.xdivider.an)")
        columns.append("divider_cml")
        for node in DIVIDER_NODES[2:]:
            lets.append(f"let divider_{node} = v(xtank.xdivider.{node})")
            columns.append(f"divider_{node}")
    step_at = CONTROL_STEP_AT if tuning else 2 * stop
    return deck_start(f"loop oscillator, band {band}, vctrl {vctrl:.4f} V", header, netlist) + OSCILLATOR.format(
        vdd=vdd, vctrl=f"{vctrl:.6f}", vctrl_stepped=f"{vctrl + CONTROL_STEP:.6f}", step_at=step_at,
        step_end=step_at + 0.5e-9, buffers=buffers, tank_p=vdd + COIL_START, tank_n=vdd - COIL_START, first=FIRST,
        step=STEP, stop=stop, data=data, saves=" ".join(saves), lets="\n".join(lets), columns=" ".join(columns))


def without_klu(deck):
    """The same deck on ngspice's own sparse solver. At ff, 1.26 V, -40 C in band 9 at 0.68 V, KLU
    found no operating point (singular matrix at the divider's clock inputs) where it solves."""
    return deck.replace(".options method=trap klu", ".options method=trap")


def run_point(folder, header, netlist, vdd, band, vctrl, tuning, kind=None):
    kind = kind or ("tuning" if tuning else "band")
    name = f"oscillator_{kind}_b{band}_v{round(vctrl * 1000)}"
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    stop = TUNING_STOP if tuning else SEARCH_STOP
    deck = oscillator_deck(header, netlist, vdd, band, vctrl, stop, data.name, tuning)
    log = run_solving_op([deck, without_klu(deck)], folder, name, timeout_s=4 * 3600)
    check_log(log, name)
    return data


def band_frequency(data):
    table = loop_measure.read_run(data, ["time", "tank"])
    return loop_measure.window_frequency(table["time"], table["tank"], SEARCH_FROM, SEARCH_STOP)


def read_frequency(time, tank, reads):
    """Frequency carried to its final value from three read windows, with the drift between the last two."""
    rises = loop_measure.rising_edges(time, tank, 0.0)
    windows = [loop_measure.whole_periods(rises, start, stop) for start, stop in zip(reads[:-1], reads[1:])]
    freqs = [loop_measure.window_frequency(time, tank, start, stop) for start, stop in zip(reads[:-1], reads[1:])]
    drift_ppm = (freqs[2] / freqs[1] - 1) * 1e6
    if abs(drift_ppm) > DRIFT_LIMIT_PPM:
        raise MeasureError(f"the frequency moves {drift_ppm:.1f} ppm between the last read windows, "
                           f"over {DRIFT_LIMIT_PPM} ppm")
    frequency = loop_measure.settled_value(freqs, most_ratio=SETTLED_SHARE)
    return frequency, drift_ppm, (frequency / freqs[2] - 1) * 1e6, rises, windows


def tuning_point(data, vdd):
    """Frequency, mean control, drift, control input, divider delay and node states of one tuning run."""
    names = ["time", "tank", "common", "v(vctrl)", "tailgate", "control_current", "v(fb_div)", "divider_cml"]
    names += [f"gate{index}" for index in range(len(GATES))] + [f"divider_{node}" for node in DIVIDER_NODES[2:]]
    names += ["tankp", "tankn", "coil_a", "coil_b"]
    table = loop_measure.read_run(data, names)
    time, tank = table["time"], table["tank"]
    try:
        frequency, drift_ppm, extrapolation_ppm, rises, windows = read_frequency(time, tank, READ)
    except MeasureError as error:
        raise MeasureError(f"{data.name}: {error}") from None

    def settled(values):
        return loop_measure.settled_value([values(start, stop) for start, stop in windows], most_ratio=SETTLED_SHARE)

    def mean(column):
        return settled(lambda start, stop: loop_measure.period_mean(time, table[column], start, stop))

    point = {
        "frequency": frequency,
        "drift_ppm": drift_ppm,
        "extrapolation_ppm": extrapolation_ppm,
        "vctrl": mean("v(vctrl)"),
        "leakage": loop_measure.period_mean(time, table["control_current"], windows[1][0], windows[2][1]),
        "swing": settled(lambda start, stop: loop_measure.swing(time, tank, start, stop) / 2),
        "common": mean("common"),
        "tailgate": mean("tailgate"),
        "gates": [mean(f"gate{index}") for index in range(len(GATES))],
    }
    # A consistent start for the transistor run: the oscillator's nodes at an instant when the coil's
    # current peaks, so the voltage across its inductors is zero and a DC operating point with these
    # nodes held carries that current. The varactor gates follow the tank by about 0.2 V and vctrl by
    # some 15 mV, so they are taken at that instant too, each moved by the change still to come in its
    # mean. A vctrl started at its mean instead reads some 8 mV high once the tank swings.
    last = windows[-1]
    instants = loop_measure.rising_edges(time, table["tankp"] - table["coil_a"], 0.0)
    instants = instants[(instants > last[0]) & (instants < last[1])]
    if len(instants) == 0:
        raise MeasureError(f"{data.name}: no instant of zero inductor voltage in the last read window")
    instant = instants[-1]

    def at_instant(column, settled_mean=None):
        value = float(np.interp(instant, time, table[column]))
        if settled_mean is None:
            return value
        return value + settled_mean - loop_measure.period_mean(time, table[column], *last)

    point["snapshot"] = {
        # the 2f ripple on vctrl at that instant, to be added to the start's mean
        "vctrl_ripple": at_instant("v(vctrl)") - loop_measure.period_mean(time, table["v(vctrl)"], *last),
        "tankp": at_instant("tankp"),
        "tankn": at_instant("tankn"),
        "tailgate": at_instant("tailgate", point["tailgate"]),
        "gates": [at_instant(f"gate{index}", point["gates"][index]) for index in range(len(GATES))],
    }

    # charge into the control input after the step, less its leakage, over whole tank periods
    charge_from, charge_to = loop_measure.whole_periods(rises, READ[-1], CHARGE_TO)
    charge = loop_measure.period_charge(time, table["control_current"], charge_from, charge_to, point["leakage"])
    # ngspice gives a source's current into its + terminal, so the charge delivered is its negative
    point["capacitance"] = -charge / CONTROL_STEP
    point["leakage"] = -point["leakage"]
    edges = {
        "tank": rises,
        "cml": loop_measure.rising_edges(time, table["divider_cml"], 0.0),
        "c1": loop_measure.rising_edges(time, table["divider_c1"], vdd / 2),
        "a1": loop_measure.rising_edges(time, table["divider_a1"], vdd / 2),
        "a2": loop_measure.rising_edges(time, table["divider_a2"], vdd / 2),
        "a3": loop_measure.falling_edges(time, table["divider_a3"], vdd / 2),
        "fb": loop_measure.rising_edges(time, table["v(fb_div)"], vdd / 2),
    }
    point["divider_delay"] = loop_measure.chain_delay([edges[name] for name in
                                                       ("tank", "cml", "c1", "a1", "a2", "a3", "fb")], READ[1], READ[-1])
    return point


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def bracketed(measured, target):
    """Whether the measured codes settle the band: two adjacent codes either side of the target, or an end
    code beyond it. A set bit adds bank capacitance, so the frequency falls as the code rises."""
    if measured.get(0, target) < target or measured.get(15, 0.0) >= target:
        return True
    return any(code + 1 in measured and measured[code] >= target > measured[code + 1] for code in measured)


def next_codes(measured, target):
    """The next codes of the band search: the two about the code where the target falls, found from 1/f^2,
    which runs nearly straight with the bank's capacitance, through the nearest codes either side (or the
    two nearest on one side); none once the search is settled."""
    if bracketed(measured, target):
        return []
    above = [code for code in measured if measured[code] >= target]
    below = [code for code in measured if measured[code] < target]
    if above and below:
        pair = (max(above), min(below))
    elif above:
        pair = tuple(sorted(above)[-2:])
    else:
        pair = tuple(sorted(below)[:2])
    if len(pair) < 2:
        return [code for code in (pair[0] - 1, pair[0] + 1) if 0 <= code <= 15 and code not in measured]
    (first, second), inverse = pair, [measured[code] ** -2 for code in pair]
    crossing = first + (target ** -2 - inverse[0]) / (inverse[1] - inverse[0]) * (second - first)
    low = int(np.clip(np.floor(crossing), 0, 14))
    if above and below:
        low = int(np.clip(low, max(above), min(below) - 1))
    codes = [code for code in (low, low + 1) if code not in measured]
    if not codes:
        # the line's pair is known but does not settle the search, so every code between the sides goes
        codes = [code for code in range(max(above, default=0), min(below, default=15) + 1) if code not in measured]
    return codes


def find_band(folder, header, netlist, vdd, target, log_line):
    """The band nearest the target at vmid: a first round of codes, then the two about the target."""
    vmid = vdd / 2
    measured = {}

    def measure(codes):
        codes = [code for code in codes if code not in measured and 0 <= code <= 15]
        datas = run_all([(run_point, folder, header, netlist, vdd, code, vmid, False) for code in codes])
        for code, data in zip(codes, datas):
            measured[code] = band_frequency(data)
            log_line(f"oscillator band {code} at vmid: {measured[code] / 1e9:.5f} GHz")

    # At the typical corner bands 5 and 6 go first, which bracket the target there (2.84 and 2.81 GHz at
    # vmid in the vco bench's runs), and elsewhere two codes across the bank, from which the next two are
    # placed.
    measure([5, 6] if os.environ.get("SIGNOFF_CORNER") == "tt" else [4, 12])
    for _ in range(16):
        codes = next_codes(measured, target)
        if not codes:
            break
        measure(codes)
    else:
        raise MeasureError(f"the band search did not settle: {measured}")
    codes = sorted(measured)
    freqs = [measured[code] for code in codes]
    if not all(later < earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasureError(f"the frequency does not fall as the band rises: {measured}")
    return min(measured, key=lambda code: abs(measured[code] - target)), measured


def log_points(band, controls, points, log_line):
    for vctrl, point in zip(controls, points):
        log_line(f"oscillator band {band} vctrl {vctrl:.4f} V (mean {point['vctrl']:.5f} V): "
                 f"{point['frequency'] / 1e9:.6f} GHz ({point['extrapolation_ppm']:.1f} ppm beyond the last window), "
                 f"drift {point['drift_ppm']:.1f} ppm, control input {point['capacitance'] * 1e12:.3f} pF and "
                 f"{point['leakage'] * 1e9:.2f} nA, divider delay {point['divider_delay'] * 1e12:.1f} ps")


def tuning_curve(folder, header, netlist, vdd, band, controls, log_line, kind="tuning"):
    datas = run_all([(run_point, folder, header, netlist, vdd, band, vctrl, True, kind) for vctrl in controls])
    points = [tuning_point(data, vdd) for data in datas]
    log_points(band, controls, points, log_line)
    return points
