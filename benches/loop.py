#!/usr/bin/env python3
"""Loop bench: oscillator measurement, settling run with a behavioural tank, and the transistor run."""

import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import decks  # noqa: E402
import loop_measure  # noqa: E402
import oscillator  # noqa: E402
from loop_full import check_log, cpu_seconds  # noqa: E402
from measure import MeasureError, figure, run_solving_op, signoff_inputs  # noqa: E402

TARGET_HZ = decks.WORD * decks.REF_HZ
PERIOD = decks.PERIOD
PHASE_ERROR = 0.25e-9
# tuning points about vmid, within the control window of 0.35 V to vdd - 0.35 V
CONTROL_OFFSETS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]
LOCAL_REACH = 0.015
SETTLING_RUN = 2.0e-6
SETTLING_PROBE = 30e-9
# Transistor run: pump off until PUMP_ON, sync released at SYNC_OFF, first fb edge near PRE_ROLL.
# The start disturbs the tail gate's filter, and the oscillator, run open from the start, still
# fell 80 ppm from 60 to 220 ns at tt but 16 ppm from 220 to 380 ns, so the loop closes late.
PRE_ROLL = 160e-9
PUMP_ON = 22e-9
SYNC_OFF = 152e-9
# the core's time steps are read over this span of a short run (777 ppm of lag from 5 to 20 ns and
# 778 ppm from 300 to 400 ns at tt)
LAG_FROM, LAG_TO = 5e-9, 30e-9
# the detector and the modulator take fb from this long before its first edge after the restart
RELEASE_AHEAD = 2.5e-9
HOLD_CYCLES = 64
STEP_AFTER = 2
COUNTED = 10
# pattern periods compared between the behavioural and the transistor divider
PATTERN = 8


def log_line(text):
    print(f"# {text}", flush=True)


def run_deck(deck, folder, name, columns):
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = deck(data.name)
    log = run_solving_op([text, oscillator.without_klu(text)], folder, name, timeout_s=6 * 3600)
    check_log(log, name)
    return loop_measure.read_run(data, columns)


# Oscillator

def measure_oscillator(folder, header, netlist, vdd):
    vmid = vdd / 2
    band, _ = oscillator.find_band(folder, header, netlist, vdd, TARGET_HZ, log_line)
    controls = [vmid + offset for offset in CONTROL_OFFSETS]
    points = oscillator.tuning_curve(folder, header, netlist, vdd, band, controls, log_line)
    coarse = loop_measure.TuningCurve([point["vctrl"] for point in points], [point["frequency"] for point in points])
    near = coarse.control_for(TARGET_HZ, vdd / 2)

    # Two more points either side of the lock point, through which the curve is tilted. A cubic alone
    # missed the tuning point next to the preset by 54 ppm at tt, which the transistor run then has to
    # pull in.
    local = [near - LOCAL_REACH, near + LOCAL_REACH]
    local_points = oscillator.tuning_curve(folder, header, netlist, vdd, band, local, log_line, kind="local")
    points = sorted(points + local_points, key=lambda point: point["vctrl"])
    means = np.array([point["vctrl"] for point in points])
    freqs = np.array([point["frequency"] for point in points])
    anchors = [next(index for index, point in enumerate(points) if point is local_point) for local_point in local_points]
    curve = loop_measure.TuningCurve(means, freqs, anchors)
    preset = curve.control_for(TARGET_HZ, near)
    if not 0.35 <= preset <= vdd - 0.35:
        raise MeasureError(f"band {band} needs {preset:.4f} V, outside the control window")

    def at_preset(values):
        return float(np.interp(preset, means, values))

    tank = {
        "band": band,
        "vctrl": preset,
        "capacitance": at_preset([point["capacitance"] for point in points]),
        "leakage": at_preset([point["leakage"] for point in points]),
        "divider_delay": at_preset([point["divider_delay"] for point in points]),
        "lag": at_preset([point["lag"] for point in points]),
        "gate_names": oscillator.GATES,
        "snapshot": {
            "vctrl_ripple": at_preset([point["snapshot"]["vctrl_ripple"] for point in points]),
            "tankp": at_preset([point["snapshot"]["tankp"] for point in points]),
            "tankn": at_preset([point["snapshot"]["tankn"] for point in points]),
            "tailgate": at_preset([point["snapshot"]["tailgate"] for point in points]),
            "gates": [at_preset([point["snapshot"]["gates"][index] for point in points])
                      for index in range(len(oscillator.GATES))],
        },
        "curve": curve,
    }
    log_line(f"oscillator measurement: band {band}, preset {preset:.5f} V, gain {curve.gain(preset) / 1e6:.1f} MHz/V, "
             f"fit residual {curve.residual_ppm():.1f} ppm")
    figure("band", band)
    figure("preset_vctrl_v", preset)
    figure("kvco_mhz_per_v", curve.gain(preset) / 1e6)
    figure("fit_residual_ppm", curve.residual_ppm())
    figure("coarse_fit_miss_ppm", (coarse.frequency(preset) / curve.frequency(preset) - 1) * 1e6)
    figure("control_capacitance_pf", tank["capacitance"] * 1e12)
    figure("control_leakage_na", tank["leakage"] * 1e9)
    figure("divider_delay_ps", tank["divider_delay"] * 1e12)
    figure("tuning_integration_lag_ppm", tank["lag"] * 1e6)
    figure("tuning_drift_ppm", loop_measure.worst([point["drift_ppm"] for point in points]))
    figure("tuning_extrapolation_ppm", loop_measure.worst([point["extrapolation_ppm"] for point in points]))
    return tank


# Settling run

def settling_deck_for(header, netlist, vdd, tank, rises, stop):
    return lambda data: decks.settling_deck(header, netlist, vdd, tank["band"], rises, stop, data, tank)


def settling_run(folder, header, netlist, vdd, tank):
    """Behavioural tank from the preset with a 0.25 ns phase error, until settled."""
    decks.compile_modulator(folder)
    columns = ["time", "v(ref)", "v(fb)", "v(fb_div)", "v(vctrl)", "c1top", "v(cal_out)"]
    tank = dict(tank, counter_delay=tank["divider_delay"])

    # A short run with the reference held back finds the first fb edge, the delay of the bench's
    # reference buffer and that of the bridge and buffer behind the counter.
    probe_ref = SETTLING_PROBE - 8e-9
    early = run_deck(settling_deck_for(header, netlist, vdd, tank, [probe_ref], SETTLING_PROBE),
                     folder, "settling_probe", columns)
    time = early["time"]
    fb = loop_measure.rising_edges(time, early["v(fb)"], vdd / 2)
    ref = loop_measure.rising_edges(time, early["v(ref)"], vdd / 2)
    calibration = loop_measure.rising_edges(time, early["v(cal_out)"], vdd / 2)
    if len(fb) == 0 or len(ref) != 1 or not 3e-9 < fb[0] < probe_ref - 2e-9 or len(calibration) == 0:
        raise MeasureError(f"settling probe: fb edges {fb}, reference edges {ref}, calibration edges {calibration}")
    # the calibration clock's first digital edge is at half its 10 ns period, 1 ps late
    bridge_delay = calibration[0] - (PERIOD / 2 + 1e-12)
    buffer_delay = ref[0] - probe_ref
    counter_delay = tank["divider_delay"] - bridge_delay
    if counter_delay < 1e-12:
        raise MeasureError(f"the bridge and buffer ({bridge_delay:.4g} s) outlast the divider's delay")
    # the counter's delay moves the first fb edge by as much
    first_fb = fb[0] + counter_delay - tank["counter_delay"]
    first_ref = first_fb - PHASE_ERROR - buffer_delay
    tank = dict(tank, counter_delay=counter_delay)
    log_line(f"settling run: bridge and buffer {bridge_delay * 1e12:.1f} ps, counter delay {counter_delay * 1e12:.1f} ps")

    cycles = int(SETTLING_RUN / PERIOD)
    rises = first_ref + PERIOD * np.arange(cycles + 1)
    table = run_deck(settling_deck_for(header, netlist, vdd, tank, rises, SETTLING_RUN), folder, "settling", columns)
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)
    period = loop_measure.reference_period(ref)
    fb = fb[fb > 3e-9]
    errors = loop_measure.phase_errors(ref, fb, period)
    windows = loop_measure.window_errors_ppm(fb, period)
    settled_from = fb[-65]
    settled_vctrl = loop_measure.period_mean(time, table["v(vctrl)"], settled_from, fb[-1])
    curve = tank["curve"]
    offset_ppm = (curve.frequency(settled_vctrl) / curve.frequency(tank["vctrl"]) - 1) * 1e6
    settle_time = loop_measure.settle_time(fb, period)

    log_line(f"settling run: first edge {errors[0] * 1e9:.4f} ns, settled by {settle_time * 1e9:.0f} ns, "
             f"mean vctrl {settled_vctrl:.5f} V")
    log_line("settling run: freq_error_ppm over the last four 16-cycle windows of fb, start error at the first fb "
             "edge and of the settled mean vctrl against the preset")
    for index, error in enumerate(windows):
        figure(f"settling_window{index}_error_ppm", error)
    figure("freq_error_ppm", abs(loop_measure.worst(windows)))
    figure("start_error_ns", errors[0] * 1e9)
    figure("start_vctrl_offset_mv", (settled_vctrl - tank["vctrl"]) * 1e3)
    figure("start_vctrl_offset_ppm", offset_ppm)
    figure("settle_time_ns", settle_time * 1e9)

    # end state at a late fb edge, with a whole pattern of periods after it
    index = len(fb) - PATTERN - 1
    edge = fb[index]
    nearest = ref[np.argmin(np.abs(ref - edge))]
    quiet_from, quiet_to = nearest - PERIOD, nearest
    end = {
        "offset": edge - nearest,
        "vctrl": loop_measure.period_mean(time, table["v(vctrl)"], quiet_from, quiet_to),
        "c1top": loop_measure.period_mean(time, table["c1top"], quiet_from, quiet_to),
        # clocks the modulator has taken when this edge arrives: the priming clock and the fb edges before it
        "clocks": index + 1,
        "pattern": loop_measure.period_cycles(fb[index:index + PATTERN + 1], TARGET_HZ),
        "buffer_delay": buffer_delay,
    }
    log_line(f"settling run: end state at fb edge {index + 1} ({edge * 1e9:.3f} ns), {end['offset'] * 1e12:.1f} ps "
             f"from its reference edge, vctrl {end['vctrl']:.5f} V, C1 {end['c1top']:.5f} V, "
             f"periods {' '.join(str(cycles) for cycles in end['pattern'])}")
    return end


# Transistor run

def reference_from(edge, after):
    """Reference edges a whole number of periods from a given edge, from 1 ns on, and `after` edges from it."""
    before = int((edge - 1e-9) / PERIOD)
    return edge + PERIOD * np.arange(-before, after)

def transistor_deck_for(header, netlist, vdd, tank, start, timing, primes, rises, stop):
    return lambda data: decks.transistor_deck(header, netlist, vdd, tank["band"], rises, stop, data, start, timing,
                                              primes)


def transistor_run(folder, header, netlist, vdd, tank, end, corner):
    start = dict(tank, vctrl=end["vctrl"], c1top=end["c1top"])
    primes = loop_measure.pattern_position(end["clocks"], decks.WORD)
    columns = ["time", "v(ref)", "v(fb)", "v(vctrl)", "c1top", "supply", "tank"]

    probe_timing = {"pump_on": PUMP_ON, "sync_off": SYNC_OFF, "release": SYNC_OFF + 40e-9}
    guess = PRE_ROLL - end["offset"] - end["buffer_delay"]
    rises = reference_from(guess, 2)

    # The whole core takes shorter time steps than the tuning runs (about 5.5 against 6.8 ps at tt),
    # so trapezoidal integration slows its tank less, and at the settling run's control it ran some
    # 420 ppm fast. A short run of the core gives its lag, and the start moves to the control at which
    # the tuning curve, corrected from the tuning runs' lag to the core's, gives the target.
    lagging = run_deck(transistor_deck_for(header, netlist, vdd, tank, start, probe_timing, primes, rises, LAG_TO),
                       folder, "transistor_lag", columns)
    core_lag = loop_measure.integration_lag(lagging["time"], LAG_FROM, LAG_TO, TARGET_HZ)
    curve = tank["curve"]
    shift = curve.control_for(TARGET_HZ * (1 - tank["lag"]) / (1 - core_lag), tank["vctrl"]) - tank["vctrl"]
    start = dict(start, vctrl=start["vctrl"] + shift, c1top=start["c1top"] + shift)
    log_line(f"transistor run: integration lag {core_lag * 1e6:.0f} ppm against {tank['lag'] * 1e6:.0f} ppm in "
             f"the tuning runs, start control moved by {shift * 1e3:.2f} mV")
    figure("core_integration_lag_ppm", core_lag * 1e6)
    figure("start_shift_mv", shift * 1e3)

    # Probe: the same deck with the detector and modulator never given fb, until just after the
    # first fb edge that follows the restart. It starts from the moved control, since the tank's
    # phase at the restart, and so the first fb edge, moves with its frequency (64 ps at tt).
    probe_stop = SYNC_OFF + 12e-9
    probe = run_deck(transistor_deck_for(header, netlist, vdd, tank, start, probe_timing, primes, rises, probe_stop),
                     folder, "transistor_probe", columns)
    time = probe["time"]
    fb_rises = loop_measure.rising_edges(time, probe["v(fb)"], vdd / 2)
    fb_falls = loop_measure.falling_edges(time, probe["v(fb)"], vdd / 2)
    after = fb_rises[fb_rises > SYNC_OFF]
    if len(after) == 0:
        raise MeasureError("transistor probe: no fb edge after the restart")
    first = after[0]
    lows = fb_falls[(fb_falls > SYNC_OFF) & (fb_falls < first)]
    release = first - RELEASE_AHEAD
    if len(lows) == 0 or lows[-1] > release - 0.3e-9:
        raise MeasureError(f"transistor probe: fb falls at {lows} s and rises at {first:.4g} s after the restart, "
                           f"so it is not low from {release:.4g} s")
    first_ref = first - end["offset"] - end["buffer_delay"]
    log_line(f"transistor run: first fb edge after the restart at {first * 1e9:.4f} ns, "
             f"reference placed at {first_ref * 1e9:.4f} ns, {primes} priming clocks")
    timing = {"pump_on": PUMP_ON, "sync_off": SYNC_OFF, "release": release}

    # the step run goes first, and each run's figures are printed as soon as it ends
    jobs = []
    names = []
    if corner == "tt":
        rises = reference_from(first_ref, HOLD_CYCLES + 2)
        stop = first_ref + (HOLD_CYCLES + 0.5) * PERIOD
        jobs.append((run_deck, transistor_deck_for(header, netlist, vdd, tank, start, timing, primes, rises, stop),
                     folder, "transistor_hold", columns))
        names.append("hold")
    steps = np.arange(STEP_AFTER + COUNTED + 2)
    rises = reference_from(first_ref, len(steps))
    rises[rises >= first_ref + STEP_AFTER * PERIOD - PERIOD / 2] -= PHASE_ERROR
    stop = first_ref + (STEP_AFTER + COUNTED + 0.7) * PERIOD
    jobs.append((run_deck, transistor_deck_for(header, netlist, vdd, tank, start, timing, primes, rises, stop),
                 folder, "transistor_step", columns))
    names.append("step")
    with ThreadPoolExecutor(max_workers=oscillator.PARALLEL) as pool:
        futures = {pool.submit(*job): name for job, name in reversed(list(zip(jobs, names)))}
        for future in as_completed(futures):
            measure_transistor({futures[future]: future.result()}, first, vdd, tank, end)


def measure_transistor(tables, first, vdd, tank, end):
    for name, table in tables.items():
        time = table["time"]
        ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
        fb = loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)
        fb = fb[fb >= first - 1e-12]
        ref = ref[ref > first - PERIOD / 2]
        pattern = loop_measure.period_cycles(fb[:PATTERN + 1], TARGET_HZ)
        if not np.array_equal(pattern, end["pattern"]):
            raise MeasureError(f"transistor {name} run: periods {pattern} against {end['pattern']} in the settling run, "
                               "so the behavioural divider or the restart is out of step")
        if name == "hold":
            windows = loop_measure.window_errors_ppm(fb[:HOLD_CYCLES + 1], PERIOD)
            for index, error in enumerate(windows):
                figure(f"transistor_window{index}_error_ppm", error)
            log_line("transistor hold run: transistor_freq_error_ppm over four 16-cycle windows from the restart")
            figure("transistor_freq_error_ppm", abs(loop_measure.worst(windows)))
            continue
        errors = loop_measure.phase_errors(ref, fb, PERIOD)
        log_line(f"transistor step run: lock phase before the step {errors[0] * 1e12:.1f} and "
                 f"{errors[1] * 1e12:.1f} ps (settling run {end['offset'] * 1e12:.1f} ps)")
        t_from = ref[STEP_AFTER] - PERIOD / 2
        t_to = t_from + COUNTED * PERIOD
        tank_rises = loop_measure.rising_edges(time, table["tank"], 0.0)
        charge = loop_measure.pump_charge(time, table["v(vctrl)"], table["c1top"], tank_rises, t_from, t_to,
                                          decks.C1, decks.C2_DRAWN + decks.VCTRL_WIRES + tank["capacitance"],
                                          tank["leakage"])
        counted = errors[STEP_AFTER:STEP_AFTER + COUNTED]
        log_line("transistor step run: count_error, correction_sign and power_mw over the ten cycles after a "
                 "0.25 ns step of the reference")
        figure("step_first_error_ns", counted[0] * 1e9)
        figure("step_charge_fc", charge * 1e15)
        figure("count_error", loop_measure.count_in_window(fb, t_from, t_to, COUNTED))
        figure("correction_sign", loop_measure.correction_sign(counted, charge))
        figure("power_mw", loop_measure.mean_power(time, table["supply"], vdd, t_from, t_to) * 1e3)


def main():
    header, netlist, folder = signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    marks = [(cpu_seconds(), clock.monotonic())]

    def mark(name):
        marks.append((cpu_seconds(), clock.monotonic()))
        figure(f"cpu_{name}_s", marks[-1][0] - marks[-2][0], 4)
        figure(f"wall_{name}_s", marks[-1][1] - marks[-2][1], 4)

    log_line(f"corner {corner}, oscillator measurement: band, tuning curve, control input and divider delay")
    tank = measure_oscillator(folder, header, netlist, vdd)
    mark("oscillator")
    log_line("settling run: bias, detector, pump, filter and comparator on transistors, behavioural tank")
    end = settling_run(folder, header, netlist, vdd, tank)
    mark("settling")
    log_line("transistor run: the whole core from the settling run's end state")
    transistor_run(folder, header, netlist, vdd, tank, end, corner)
    mark("transistor")
    figure("cpu_total_s", cpu_seconds(), 4)
    figure("wall_total_s", marks[-1][1] - marks[0][1], 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
