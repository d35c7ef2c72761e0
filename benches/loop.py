#!/usr/bin/env python3
"""Loop bench: oscillator measurement, settling run with a behavioural tank, and the transistor run."""

import contextlib
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
sys.path.append(str(Path(__file__).resolve().parents[1]))
import agreement  # noqa: E402
import decks  # noqa: E402
import model_bench  # noqa: E402
import loop_measure  # noqa: E402
import oscillator  # noqa: E402
from loop_full import check_log, cpu_seconds  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, figure, run_solving_op, signoff_inputs  # noqa: E402

TARGET_HZ = decks.WORD * decks.REF_HZ
PERIOD = decks.PERIOD
PHASE_ERROR = 0.25e-9
# The tuning curve is the straight line through two local points either side of the lock point, read
# from 150 ns. The settling run keeps vctrl within a few millivolts of the lock point, and the
# transistor runs take only the line's gain, so the three coarse points that once shaped a cubic
# across the window, some 1800 s of processor time a corner, are not run.
LOCAL_REACH = 0.015
# gain at the lock point, to place the local points (209 to 215 MHz/V at tt, slow and fast)
GAIN_GUESS = 212e6
SETTLING_RUN = 2.0e-6
SETTLING_PROBE = 30e-9
# Transistor run: pump off until PUMP_ON, sync released at SYNC_OFF, and the anchor, the second fb
# edge after the restart, near PRE_ROLL. The start disturbs the tail gate's filter, and the
# oscillator, run open from the start, still fell 80 ppm from 60 to 220 ns at tt but 16 ppm from
# 220 to 380 ns, so the loop closes late.
PRE_ROLL = 160e-9
PUMP_ON = 22e-9
SYNC_OFF = 142e-9
# the run pauses here, past the first fb edge after the restart (7.5 to 8.6 ns after it) and
# while the reference is high at either placement
PAUSE = SYNC_OFF + 11e-9
# largest miss of the anchor against its placement
PLACEMENT_LIMIT = 5e-12
# The whole core's frequency is read over the last 20 ns before the pause of a run of the same
# pre-roll, which stops there. The forced detector still moves vctrl then, by some 7 ppm in 10 ns at tt.
CALIBRATION_READ = (PAUSE - 21e-9, PAUSE - 1e-9)
# At slow and fast the step run starts at the preset and reads its own tank over 50 periods from the
# start of that window, and its reference is stretched to that frequency from the anchor on
# (decks.SCALING); only the typical hold run, whose row is a frequency error against the reference,
# starts from a calibration run.
SCALE_PERIODS = 50
# largest difference of that read from the bench's own read of the whole window
STRETCH_AGREEMENT = 30e-6
# the detector and the modulator take fb from this long before the anchor
RELEASE_AHEAD = 2.5e-9
HOLD_CYCLES = 64
STEP_AFTER = 2
COUNTED = 10
# pattern periods compared between the behavioural and the transistor divider
PATTERN = 8
# The model's detector and pump come from this bench's own run of the model bench's sweep of the phase,
# and the filter from its own run of the model bench's ac deck. The sweep runs out from zero to
# MODEL_REACH on either side, the phases that the 0.25 ns error and step keep the model within (at
# most 0.42 ns, in the step run at fast of the clean-clone CI run at b868310), and leaves out the model
# bench's phases beyond it, some half of its cycles. Each branch starts at zero, so the phases it
# reaches are made on the same cycles as in the whole sweep.
MODEL_REACH = 0.8e-9
# vctrl and C1 for the model's start in the step run: the mean over whole tank periods in the
# nanosecond that ends 0.25 ns before the reference edge, clear of the pump's packets
START_SPAN, START_BEFORE = 1e-9, 0.75e-9


def log_line(text):
    print(f"# {text}", flush=True)


def run_deck(deck, folder, name, columns, with_log=False):
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = deck(data.name)
    log = run_solving_op([text, oscillator.without_klu(text)], folder, name, timeout_s=6 * 3600)
    check_log(log, name)
    table = loop_measure.read_run(data, columns)
    return (table, log) if with_log else table


def chain_placement():
    """At tt the settling run and then the hold run set the bench's time, and with it the CI's, so they
    run on the processor that measure keeps for them; elsewhere they run like any other."""
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        return measure.on_reserved_processor()
    return contextlib.nullcontext()


def run_chain_deck(*args, **options):
    with chain_placement():
        return run_deck(*args, **options)


# Oscillator

def local_curve(local_points):
    """The local points in the order of their mean control, and the straight line through them."""
    points = sorted(local_points, key=lambda point: point["vctrl"])
    return points, loop_measure.TuningCurve([point["vctrl"] for point in points],
                                            [point["frequency"] for point in points], degree=1)


def measure_oscillator(folder, header, netlist, vdd):
    vmid = vdd / 2
    band, searched = oscillator.find_band(folder, header, netlist, vdd, TARGET_HZ, log_line)

    # Two points either side of the lock point, placed from the band search's reading at vmid and a
    # typical gain. That reading is taken from 30 to 45 ns and runs high, so the guess lands some
    # 2 to 6 mV below the lock point, well inside the points' reach.
    guess = vmid + (TARGET_HZ - searched[band]) / GAIN_GUESS
    local = [guess - LOCAL_REACH, guess + LOCAL_REACH]
    local_points = oscillator.tuning_curve(folder, header, netlist, vdd, band, local, log_line, kind="local")
    points, curve = local_curve(local_points)
    near = curve.control_for(TARGET_HZ, guess, within=False)
    if not points[0]["vctrl"] < near < points[-1]["vctrl"]:
        # the guess missed, so two local points about the line's crossing follow
        log_line(f"oscillator measurement: the lock point {near:.5f} V lies outside the local points, which run "
                 f"again about it")
        local = [near - LOCAL_REACH, near + LOCAL_REACH]
        local_points = oscillator.tuning_curve(folder, header, netlist, vdd, band, local, log_line, kind="local")
        points, curve = local_curve(local_points)
    preset = curve.control_for(TARGET_HZ, near)
    if not 0.35 <= preset <= vdd - 0.35:
        raise MeasureError(f"band {band} needs {preset:.4f} V, outside the control window")

    # the control input, divider delay, lag and start state come from the two local points
    local_points = points
    local_means = [point["vctrl"] for point in local_points]

    def at_preset(values):
        return float(np.interp(preset, local_means, values))

    tank = {
        "band": band,
        "vctrl": preset,
        "capacitance": at_preset([point["capacitance"] for point in local_points]),
        "leakage": at_preset([point["leakage"] for point in local_points]),
        "divider_delay": at_preset([point["divider_delay"] for point in local_points]),
        "gate_names": oscillator.GATES,
        "snapshot": {
            "vctrl_ripple": at_preset([point["snapshot"]["vctrl_ripple"] for point in local_points]),
            "tankp": at_preset([point["snapshot"]["tankp"] for point in local_points]),
            "tankn": at_preset([point["snapshot"]["tankn"] for point in local_points]),
            "tailgate": at_preset([point["snapshot"]["tailgate"] for point in local_points]),
            "gates": [at_preset([point["snapshot"]["gates"][index] for point in local_points])
                      for index in range(len(oscillator.GATES))],
        },
        "curve": curve,
    }
    log_line(f"oscillator measurement: band {band}, preset {preset:.5f} V, gain {curve.gain(preset) / 1e6:.1f} MHz/V")
    figure("band", band)
    figure("preset_vctrl_v", preset)
    figure("kvco_mhz_per_v", curve.gain(preset) / 1e6)
    figure("control_capacitance_pf", tank["capacitance"] * 1e12)
    figure("control_leakage_na", tank["leakage"] * 1e9)
    figure("divider_delay_ps", tank["divider_delay"] * 1e12)
    figure("tuning_drift_ppm", loop_measure.worst([point["drift_ppm"] for point in points]))
    figure("tuning_extrapolation_ppm", loop_measure.worst([point["extrapolation_ppm"] for point in points]))
    return tank


# Model inputs: the detector and pump's net charge against phase, and the filter as drawn

def model_parts(folder, header, netlist, vdd):
    with ThreadPoolExecutor(max_workers=3) as pool:
        sweeps = [pool.submit(model_bench.sweep_run, header, netlist, folder, vdd, branch, MODEL_REACH)
                  for branch in ("ref", "fb")]
        filter_parts = pool.submit(model_bench.filter_run, header, netlist, folder, vdd)
        phases, charges = model_bench.charge_table([sweep.result() for sweep in sweeps])
        r1, c1, c2_drawn = filter_parts.result()
    log_line(f"model: detector and pump swept over {phases[0] * 1e9:.2f} to {phases[-1] * 1e9:.2f} ns, "
             f"filter R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2_drawn * 1e12:.3f} pF as drawn")
    figure("model_r1_kohm", r1 / 1e3)
    figure("model_c1_pf", c1 * 1e12)
    figure("model_c2_drawn_pf", c2_drawn * 1e12)
    return {"r1": r1, "c1": c1, "c2_drawn": c2_drawn, "wires": decks.VCTRL_WIRES,
            "transfer": agreement.transfer(phases, charges), "reach": MODEL_REACH}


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
    # the phase error is placed at the detector's inputs: ref, and fb_div ahead of the logic's buffer
    fb = loop_measure.rising_edges(time, early["v(fb_div)"], vdd / 2)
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
    with chain_placement():
        table = run_deck(settling_deck_for(header, netlist, vdd, tank, rises, SETTLING_RUN), folder, "settling",
                         columns)
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)
    period = loop_measure.reference_period(ref)
    fb = fb[fb > 3e-9]
    errors = loop_measure.phase_errors(ref, fb, period)
    # the detector's own phase error, from fb_div, which the logic's fb follows through a kit buffer
    detector_fb = loop_measure.rising_edges(time, table["v(fb_div)"], vdd / 2)
    detector_fb = detector_fb[detector_fb > 3e-9]
    detector_errors = loop_measure.phase_errors(ref, detector_fb, period)
    windows = loop_measure.window_errors_ppm(fb, period)
    settled_from = fb[-65]
    settled_vctrl = loop_measure.period_mean(time, table["v(vctrl)"], settled_from, fb[-1])
    curve = tank["curve"]
    offset_ppm = (curve.frequency(settled_vctrl) / curve.frequency(tank["vctrl"]) - 1) * 1e6
    settle_time = loop_measure.settle_time(fb, period)

    log_line(f"settling run: first edge {detector_errors[0] * 1e9:.4f} ns at the detector and "
             f"{errors[0] * 1e9:.4f} ns at the logic's fb, settled by {settle_time * 1e9:.0f} ns, "
             f"mean vctrl {settled_vctrl:.5f} V")
    log_line("settling run: freq_error_ppm over the last four 16-cycle windows of fb, start error at the detector's "
             "inputs at the first edge, and of the settled mean vctrl against the preset")
    for index, error in enumerate(windows):
        figure(f"settling_window{index}_error_ppm", error)
    figure("freq_error_ppm", abs(loop_measure.worst(windows)))
    figure("start_error_ns", detector_errors[0] * 1e9)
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
    # the detector's phase errors, and the divider's periods from the edge of the first reference edge
    first = int(np.argmin(np.abs(detector_fb - (ref[0] + detector_errors[0]))))
    end["response"] = {"errors": detector_errors, "vctrl": tank["vctrl"],
                       "ratios": loop_measure.period_cycles(detector_fb[first:first + agreement.MATCHED + 1],
                                                            TARGET_HZ)}
    return end


def settling_agreement(tank, parts, response, vdd):
    """The model from the settling run's start, with its behavioural oscillator and divider."""
    loop = agreement.model(parts, tank, agreement.tuning_table(tank["curve"], tank["vctrl"]),
                           agreement.aligned_modulator(decks.WORD, response["ratios"]), vdd, PERIOD)
    errors = response["errors"]
    modelled = agreement.run_from(loop, response["vctrl"], response["vctrl"], errors[0], len(errors))
    agreement.within_reach(modelled, parts["reach"])
    share = agreement.error_share_pct(modelled, errors, PHASE_ERROR)
    worst = int(np.argmax(np.abs(modelled - errors)))
    log_line(f"model beside the settling run: {len(errors)} cycles, largest difference {share:.1f} % of the step "
             f"in cycle {worst} (model {modelled[worst] * 1e12:.1f} ps, run {errors[worst] * 1e12:.1f} ps)")
    figure("model_error_settling_pct", share)
    return share


# Transistor run

def placement(end, after, step_at=None, scaled=False):
    """Times of the transistor run: the reference's edges from the anchor, the second fb edge after the
    restart, what the run needs to find the anchor when it pauses and, if scaled, the tank periods it
    reads there to stretch the reference."""
    lead = end["offset"] + end["buffer_delay"]
    before = int((PRE_ROLL - lead - 1e-9) / PERIOD)
    rises = -lead + PERIOD * np.arange(-before, after)
    if step_at is not None:
        rises[rises >= -lead + step_at * PERIOD - PERIOD / 2] -= PHASE_ERROR
    window = SYNC_OFF + 0.5e-9
    return {"pump_on": PUMP_ON, "sync_off": SYNC_OFF, "anchor": PRE_ROLL, "release_ahead": RELEASE_AHEAD,
            "rises": rises, "lead": lead, "pause": PAUSE, "window": window,
            "cycles": int((PAUSE - 0.3e-9 - window) * TARGET_HZ), "ratio": int(end["pattern"][0]),
            "scale_read": (CALIBRATION_READ[0], SCALE_PERIODS) if scaled else None}


def transistor_deck_for(header, netlist, vdd, tank, start, timing, primes, stop):
    return lambda data: decks.transistor_deck(header, netlist, vdd, tank["band"], stop, data, start, timing, primes)


def core_calibration(folder, header, netlist, vdd, tank):
    """The whole core's frequency at the end of the transistor runs' pre-roll, started at the preset.

    The whole core runs off the tuning curve: its time steps are shorter than the tuning runs', so
    trapezoidal integration slows its tank less, and the pump's start and the forced detector move
    vctrl and C1 through the pre-roll. The calibration run goes through the same pre-roll as the hold
    and step runs and stops before the loop closes, so the control that reaches the target there is
    read and not estimated."""
    start = dict(tank, c1top=tank["vctrl"])
    timing = placement({"offset": 0.0, "buffer_delay": 0.0, "pattern": [round(decks.WORD)]}, 2)
    table = run_deck(transistor_deck_for(header, netlist, vdd, tank, start, timing, 1, PAUSE - 0.5e-9), folder,
                     "transistor_calibration", ["time", "tank", "v(vctrl)"])
    core = core_read(table, tank["curve"])
    return dict(core, calibrated=loop_measure.calibrated_control(tank["curve"], tank["vctrl"], core["frequency"],
                                                                 TARGET_HZ))


def core_read(table, curve):
    """The core's frequency over the read window before the pause, and the tuning curve's scale there."""
    frequency = loop_measure.window_frequency(table["time"], table["tank"], *CALIBRATION_READ)
    control = loop_measure.period_mean(table["time"], table["v(vctrl)"], *CALIBRATION_READ)
    return {"frequency": frequency, "scale": frequency / float(curve.frequency(control))}


def core_figures(core):
    figure("core_preset_error_ppm", (core["frequency"] / TARGET_HZ - 1) * 1e6)
    figure("core_curve_scale_ppm", (core["scale"] - 1) * 1e6)


def stretched_reference(table, log, tank):
    """What a run started at the preset read before its pause: the core's frequency over the read
    window, the tuning curve's scale there, and the reference period that it stretched to (ref_scale
    in its log, the target's frequency over the tank's)."""
    found = re.findall(r"^ref_scale = (\S+)$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the step run's log holds {len(found)} readings of ref_scale, not one")
    try:
        ratio = float(found[0])
    except ValueError:
        raise MeasureError(f"the step run's log reads ref_scale {found[0]!r}") from None
    if not abs(ratio - 1) < 0.02:
        raise MeasureError(f"the step run stretched its reference by {ratio:.6g}, over 2 %")
    core = core_read(table, tank["curve"])
    # ngspice's read of the first periods of the window and this one of the whole window must agree
    if abs(TARGET_HZ / ratio / core["frequency"] - 1) > STRETCH_AGREEMENT:
        raise MeasureError(f"the step run stretched its reference to {TARGET_HZ / ratio:.9g} Hz against "
                           f"{core['frequency']:.9g} Hz read over its window")
    return dict(core, period=PERIOD * ratio)


def transistor_run(folder, header, netlist, vdd, tank, end, corner, calibration, parts):
    """The step run, and at tt the hold run. With a calibration vctrl and C1 start at the calibrated
    control, where the core's pre-roll ends at the target; without one the step run starts at the
    preset and stretches its reference to the core's frequency at the end of its pre-roll."""
    primes = loop_measure.pattern_position(end["clocks"], decks.WORD)
    columns = ["time", "v(ref)", "v(fb)", "fb_div", "v(vctrl)", "c1top", "supply", "tank"]
    control = tank["vctrl"] if calibration is None else calibration["calibrated"]
    start = dict(tank, vctrl=control, c1top=control)
    shift = control - end["c1top"]
    if calibration is None:
        log_line(f"transistor run: vctrl and C1 start at the preset, {control:.5f} V, {shift * 1e3:.2f} mV from the "
                 f"settling run's C1, {primes} priming clocks, and the step run's reference is stretched to the "
                 f"core's frequency at the end of its pre-roll")
    else:
        error_ppm = (calibration["frequency"] / TARGET_HZ - 1) * 1e6
        log_line(f"transistor run: the calibration run ended {error_ppm:.0f} ppm from the target at the preset, so "
                 f"vctrl and C1 start at {control:.5f} V, {shift * 1e3:.2f} mV from the settling run's C1, "
                 f"{primes} priming clocks")
        core_figures(calibration)
    figure("start_shift_mv", shift * 1e3)

    # the step run goes first, and each run's figures are printed as soon as it ends
    jobs = []
    if corner == "tt":
        if calibration is None:
            raise MeasureError("the hold run starts from a calibration run")
        timing = placement(end, HOLD_CYCLES + 2)
        stop = PRE_ROLL + (HOLD_CYCLES + 0.6) * PERIOD
        jobs.append(("hold", timing, run_chain_deck, transistor_deck_for(header, netlist, vdd, tank, start, timing,
                                                                         primes, stop), folder, "transistor_hold",
                     columns))
    timing = placement(end, STEP_AFTER + COUNTED + 2, step_at=STEP_AFTER, scaled=calibration is None)
    stop = PRE_ROLL + (STEP_AFTER + COUNTED + 0.8) * PERIOD
    jobs.append(("step", timing, run_deck, transistor_deck_for(header, netlist, vdd, tank, start, timing, primes,
                                                               stop), folder, "transistor_step", columns))
    with ThreadPoolExecutor(max_workers=oscillator.PARALLEL) as pool:
        futures = {pool.submit(*job[2:], with_log=True): job[:2] for job in reversed(jobs)}
        for future in as_completed(futures):
            name, timing = futures[future]
            table, log = future.result()
            if timing["scale_read"]:
                core = stretched_reference(table, log, tank)
                scale, period = core["scale"], core["period"]
                log_line(f"transistor {name} run: the core ran {(core['frequency'] / TARGET_HZ - 1) * 1e6:.0f} ppm "
                         f"from the target at the end of its pre-roll, so its reference period is "
                         f"{period * 1e9:.6f} ns from the anchor on")
                core_figures(core)
                figure("reference_stretch_ppm", (period / PERIOD - 1) * 1e6)
            else:
                scale, period = calibration["scale"], PERIOD
            measure_transistor(name, table, timing, vdd, tank, end, scale, parts, period)


def step_agreement(table, ref, anchor, vdd, tank, scale, parts, period):
    """The model from the step run's state at the anchor's reference edge, with the core's oscillator
    (the tuning curve scaled to the frequency of the core's calibration run) and its divider, beside
    the detector's phase errors (ref against fb_div, which the anchor on the logic's fb follows)."""
    time = table["time"]
    fb = loop_measure.rising_edges(time, table["fb_div"], vdd / 2)
    fb = fb[fb > anchor - period / 2]
    errors = loop_measure.phase_errors(ref, fb, period)
    tank_rises = loop_measure.rising_edges(time, table["tank"], 0.0)
    at = ref[0] - START_BEFORE
    vctrl = loop_measure.ends_mean(time, table["v(vctrl)"], tank_rises, at, START_SPAN)
    vc1 = loop_measure.ends_mean(time, table["c1top"], tank_rises, at, START_SPAN)
    ratios = loop_measure.period_cycles(fb[:STEP_AFTER + COUNTED + 2], TARGET_HZ)
    loop = agreement.model(parts, tank, agreement.tuning_table(tank["curve"], tank["vctrl"], scale),
                           agreement.aligned_modulator(decks.WORD, ratios), vdd, period)
    modelled = agreement.run_from(loop, vctrl, vc1, errors[0], STEP_AFTER + COUNTED, step_at=STEP_AFTER,
                                  step=PHASE_ERROR)[STEP_AFTER:]
    agreement.within_reach(modelled, parts["reach"])
    counted = errors[STEP_AFTER:STEP_AFTER + COUNTED]
    share = agreement.error_share_pct(modelled, counted, PHASE_ERROR)
    log_line("model beside the step run, ten cycles from the step (ps): model "
             + " ".join(f"{value * 1e12:.1f}" for value in modelled) + "; run "
             + " ".join(f"{value * 1e12:.1f}" for value in counted))
    figure("model_error_step_pct", share)
    return share


def measure_transistor(name, table, timing, vdd, tank, end, scale, parts, period):
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, table["v(fb)"], vdd / 2)
    restart, anchor = loop_measure.restart_edges(fb, timing["sync_off"])
    if not restart < timing["pause"] - 0.3e-9:
        raise MeasureError(f"transistor {name} run: the first fb edge after the restart, at {restart:.4g} s, "
                           f"comes after the pause at {timing['pause']:.4g} s")
    cycles = loop_measure.period_cycles([restart, anchor], TARGET_HZ)[0]
    if cycles != timing["ratio"]:
        raise MeasureError(f"transistor {name} run: {cycles} cycles from the restart's first fb edge to the "
                           f"anchor against {timing['ratio']} placed")
    falls = loop_measure.falling_edges(time, table["v(fb)"], vdd / 2)
    lows = falls[(falls > restart) & (falls < anchor)]
    release = anchor - timing["release_ahead"]
    if len(lows) == 0 or lows[-1] > release - 0.3e-9:
        raise MeasureError(f"transistor {name} run: fb falls at {lows} s and rises at {anchor:.4g} s, so it is "
                           f"not low from the release at {release:.4g} s")
    # the reference is read behind its buffer, so the anchor should land the settling run's offset after it
    error = loop_measure.placement_error(ref, anchor, end["offset"], period)
    log_line(f"transistor {name} run: anchor fb edge at {anchor * 1e9:.4f} ns, {error * 1e12:.2f} ps from its "
             f"placement")
    figure(f"{name}_placement_error_ps", error * 1e12)
    if abs(error) > PLACEMENT_LIMIT:
        raise MeasureError(f"transistor {name} run: the anchor landed {error * 1e12:.1f} ps from its placement, "
                           f"over {PLACEMENT_LIMIT * 1e12:.0f} ps")

    fb = fb[fb >= anchor - 1e-12]
    ref = ref[ref > anchor - period / 2]
    pattern = loop_measure.period_cycles(fb[:PATTERN + 1], TARGET_HZ)
    if not np.array_equal(pattern, end["pattern"]):
        raise MeasureError(f"transistor {name} run: periods {pattern} against {end['pattern']} in the settling run, "
                           "so the behavioural divider or the restart is out of step")
    if name == "hold":
        windows = loop_measure.window_errors_ppm(fb[:HOLD_CYCLES + 1], period)
        for index, error in enumerate(windows):
            figure(f"transistor_window{index}_error_ppm", error)
        log_line("transistor hold run: transistor_freq_error_ppm over four 16-cycle windows from the anchor")
        figure("transistor_freq_error_ppm", abs(loop_measure.worst(windows)))
        return
    errors = loop_measure.phase_errors(ref, fb, period)
    log_line(f"transistor step run: lock phase before the step {errors[0] * 1e12:.1f} and "
             f"{errors[1] * 1e12:.1f} ps (settling run {end['offset'] * 1e12:.1f} ps)")
    t_from = ref[STEP_AFTER] - period / 2
    t_to = t_from + COUNTED * period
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
    step_share = step_agreement(table, ref, anchor, vdd, tank, scale, parts, period)
    run, share = agreement.larger({"settling run": end["model_share"], "step run": step_share})
    log_line(f"model_error_pct: the larger difference of the model from the settling run and from the step run's "
             f"ten cycles, as a share of the 0.25 ns step, here the {run}'s")
    figure("model_error_pct", share)


def main():
    header, netlist, folder = signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    measure.NICENESS = measure.loop_niceness(corner)
    if corner == "tt":
        measure.BOOST = measure.CHAIN_BOOST
    folder.mkdir(parents=True, exist_ok=True)
    if corner == "tt":
        measure.claim_reserved_processor()
    marks = [(cpu_seconds(), clock.monotonic())]

    def mark(name):
        marks.append((cpu_seconds(), clock.monotonic()))
        figure(f"cpu_{name}_s", marks[-1][0] - marks[-2][0], 4)
        figure(f"wall_{name}_s", marks[-1][1] - marks[-2][1], 4)

    log_line(f"corner {corner}, oscillator measurement: band, tuning curve, control input and divider delay")
    # the typical corner's oscillator runs come before its settling and hold runs, so they may use the
    # processor kept for those
    measure.KEEP_OFF_RESERVED = corner != "tt"
    tank = measure_oscillator(folder, header, netlist, vdd)
    measure.KEEP_OFF_RESERVED = True
    mark("oscillator")
    log_line("settling run: bias, detector, pump, filter and comparator on transistors, behavioural tank; "
             "beside it the detector-and-pump sweep and the filter for the model"
             + (", and the whole core's calibration run through the pre-roll" if corner == "tt" else ""))
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrating = pool.submit(core_calibration, folder, header, netlist, vdd, tank) if corner == "tt" else None
        blocks = pool.submit(model_parts, folder / "model", header, netlist, vdd)
        end = settling_run(folder, header, netlist, vdd, tank)
        calibration = calibrating.result() if calibrating is not None else None
        parts = blocks.result()
    end["model_share"] = settling_agreement(tank, parts, end["response"], vdd)
    mark("settling")
    log_line("transistor run: the whole core with the settling run's phase and modulator state")
    transistor_run(folder, header, netlist, vdd, tank, end, corner, calibration, parts)
    mark("transistor")
    figure("cpu_total_s", cpu_seconds(), 4)
    figure("wall_total_s", marks[-1][1] - marks[0][1], 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
