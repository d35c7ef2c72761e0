"""Temperature walk: lock at -40 C with the controller in Icarus around one corner's plant, then walk to 125 C
with the band frozen and report whether the lock holds and how near vctrl comes to a window tap."""

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

import cocotb
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
from model.plant import Case, Plant  # noqa: E402
from model.sampled import Tuning  # noqa: E402

DRIFT_FILE = ROOT / "tests" / "cases" / "frozen_band_drift.json"
CORNERS = ("tt", "slow", "fast")
COLD, HOT = -40.0, 125.0
# 10 K a millisecond is faster than a die heats under a load step, yet each kelvin lasts 10000
# reference cycles, far beyond the loop's settling, so the lock point follows as it would more slowly.
RATE_K_PER_MS = 10.0
STEP_CYCLES = 100               # the temperature moves every microsecond
SETTLE_CYCLES = 2000
SEED_INDEX = 40

# search points
COUNT_WINDOW = 512              # the search's long count
SPREAD_CENTRE = 1 - 1 / 400     # the search aims at the centre of the reserved 0.5 % down-spread
QUARTER_COUNTS = 4              # a count either side of the middle between two bands, in quarters
WORD_MIN = 458017997
WORD_MAX = 481506099


class DriftError(ValueError):
    """A drift case that is missing or does not hold what the walk needs."""


def load_drift(path, corner):
    """(temperature where the corner's plant was fitted in C, lock frequencies in Hz, drifts a kelvin)."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        entry = data["corners"][corner]
        reference = float(entry["corner_temperature_c"])
        points = sorted((float(point["frequency_hz"]), float(point["drift_ppm_per_k"]) * 1e-6)
                        for point in entry["lock_points"])
    except OSError as error:
        raise DriftError(f"cannot read the drift case {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DriftError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise DriftError(f"{path} holds no usable drift at {corner}: {error!r}") from None
    frequencies = np.array([frequency for frequency, _ in points])
    drifts = np.array([drift for _, drift in points])
    if len(points) < 2 or not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(drifts))
                               and math.isfinite(reference)):
        raise DriftError(f"{path}: the drift at {corner} needs two finite lock points at least")
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise DriftError(f"{path}: the lock points at {corner} repeat a frequency or are not positive")
    return reference, frequencies, drifts


def drifted(tunings, frequencies, drifts, change):
    """Every band's tuning after CHANGE kelvin, each point moved by the drift at its own frequency.

    The drift is interpolated between the measured lock points and held at the end ones beyond them."""
    return {band: Tuning(tuning.x, tuning.y * (1 + np.interp(tuning.y, frequencies, drifts) * change))
            for band, tuning in tunings.items()}


def lock_point(tuning, frequency, vdd):
    """The control voltage at which a band runs at FREQUENCY, found by bisection over the supply."""
    low, high = 0.0, vdd
    if not (float(tuning(low)) <= frequency <= float(tuning(high))):
        raise ValueError(f"{frequency / 1e9:.4f} GHz lies outside the band's reach from 0 to {vdd:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if float(tuning(middle)) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def search_words(tunings, vdd, fref, low=WORD_MIN, high=WORD_MAX):
    """(slower band, word) pairs whose search target lies within a count of the middle of two neighbouring
    bands' frequencies at vmid. The search leaves the slower band there at the most, so its lock point lies
    furthest above vmid, and the count's rounding moves the switch by up to a count."""
    vmid = vdd / 2
    at_vmid = {band: float(tuning(vmid)) for band, tuning in tunings.items()}
    pairs = []
    for band in sorted(at_vmid):
        if band + 1 not in at_vmid:
            continue
        slower = min((band, band + 1), key=lambda code: at_vmid[code])
        middle = (at_vmid[band] + at_vmid[band + 1]) / 2
        for quarter in range(-QUARTER_COUNTS, QUARTER_COUNTS + 1):
            target = middle * (1 + quarter / 4 / COUNT_WINDOW)
            word = round(target / SPREAD_CENTRE / fref * 2 ** 24)
            if low <= word <= high:
                pairs.append((slower, word))
    return pairs


def tap_margin(voltage, vlow, vhigh):
    """Distance from vctrl to the nearer window tap, negative beyond it."""
    return min(voltage - vlow, vhigh - voltage)


def highest_point(points):
    """The search point whose lock lies highest, nearest the high tap that a rising temperature approaches."""
    if not points:
        raise ValueError("no search point locked")
    return max(points, key=lambda point: point[2])


class DriftingPlant(Plant):
    """The plant with each band moving by the measured drift at its frequency as the temperature changes."""

    def __init__(self, case, frequencies, drifts, **knobs):
        self.drift_frequencies, self.drift_shares = frequencies, drifts
        super().__init__(case, **knobs)

    def scaled_tunings(self):
        moved = drifted(self.case.tunings, self.drift_frequencies, self.drift_shares, self.temperature_change)
        return {band: Tuning(tuning.x, tuning.y * self.tuning_scale) for band, tuning in moved.items()}


# cases, loaded when the simulator imports this module

if getattr(cocotb, "top", None) is not None:
    from test_controller import (CASE_FILE, LOCKED, STEP, STEP_RESET, HALF_RESET, WORD, Harness, figure,  # noqa: E402
                                 finish, lock, ratio)

    CASE = Case.load(CASE_FILE)
    CORNER = json.loads(Path(CASE_FILE).read_text())["corner"]
    REFERENCE_C, DRIFT_FREQUENCIES, DRIFT_SHARES = load_drift(DRIFT_FILE, CORNER)
    COLD_TUNINGS = drifted(CASE.tunings, DRIFT_FREQUENCIES, DRIFT_SHARES, COLD - REFERENCE_C)
    CANDIDATES = search_words(COLD_TUNINGS, CASE.vdd, CASE.fref)
    if not CANDIDATES:
        raise DriftError(f"no word of the range puts a band edge's search target at {CORNER}")
else:
    CANDIDATES = []
LOCK_POINTS = []


async def lock_cold(dut, word):
    """Power-up at -40 C with WORD; the harness and whether it is still in lock after the settling."""
    plant = DriftingPlant(CASE, DRIFT_FREQUENCIES, DRIFT_SHARES, seed=cocotb.RANDOM_SEED + SEED_INDEX)
    plant.set_temperature(COLD - REFERENCE_C)
    harness = Harness(dut, plant)
    harness.start()
    await harness.cycles(5)
    await harness.reset(1)
    await harness.cycles(3)
    # the reset spread is 0.5 % of 28.0, so it is made shallow enough for the word before the word
    await harness.write(STEP, min(STEP_RESET, word // (200 * HALF_RESET)))
    await harness.write(WORD, word)
    if await lock(harness) is None:
        return harness, False
    await harness.cycles(SETTLE_CYCLES)
    return harness, harness.outputs.get("locked") == 1 and harness.state() == LOCKED


@cocotb.test()
@cocotb.parametrize(candidate=CANDIDATES)
async def search_point(dut, candidate):
    expected, word = candidate
    harness, locked = await lock_cold(dut, word)
    if locked:
        band, voltage = harness.outputs.get("band"), harness.plant.control_voltage()
        LOCK_POINTS.append((word, band, voltage))
        harness.dut._log.info(f"word {ratio(word):.5f} at {COLD:.0f} C: band {band} (edge of band {expected}), "
                              f"vctrl {voltage:.4f} V, high tap {(harness.plant.vhigh - voltage) * 1e3:.1f} mV away")
    else:
        harness.fail(f"word {ratio(word):.5f} at {COLD:.0f} C did not lock, states {harness.states}")
    finish(harness)


@cocotb.test()
async def walk_cold_to_hot(dut):
    assert LOCK_POINTS, "no search point locked, so the walk has no start"
    word, band, scanned = highest_point(LOCK_POINTS)
    harness, locked = await lock_cold(dut, word)
    plant = harness.plant
    if not locked:
        harness.fail(f"word {ratio(word):.5f} did not lock again for the walk")
        finish(harness)
        return
    band = harness.outputs.get("band")
    start_voltage = plant.control_voltage()
    figure("walk_word", ratio(word))
    figure("walk_band", band)
    figure("walk_start_vctrl_v", start_voltage)
    figure("walk_start_margin_mv", tap_margin(start_voltage, plant.vlow, plant.vhigh) * 1e3)
    figure("walk_rate_k_per_ms", RATE_K_PER_MS)
    figure("walk_points", len(LOCK_POINTS))
    if abs(start_voltage - scanned) > 1e-3:
        harness.dut._log.warning(f"the walk locked at {start_voltage:.4f} V, its search point at {scanned:.4f} V")

    # where the frozen band would have to lock at the hot end
    hot = drifted(CASE.tunings, DRIFT_FREQUENCIES, DRIFT_SHARES, HOT - REFERENCE_C)[band]
    target = ratio(word) * CASE.fref
    hot_point = lock_point(hot, target, CASE.vdd)
    figure("walk_hot_lock_point_v", hot_point)
    figure("walk_hot_margin_mv", tap_margin(hot_point, plant.vlow, plant.vhigh) * 1e3)
    drift = float(np.interp(target, DRIFT_FREQUENCIES, DRIFT_SHARES))
    figure("walk_drift_ppm_per_k", drift * 1e6)

    steps = round((HOT - COLD) / RATE_K_PER_MS * 1e-3 * CASE.fref / STEP_CYCLES)
    margin, peak, lost_at = tap_margin(start_voltage, plant.vlow, plant.vhigh), start_voltage, None
    for step in range(1, steps + 1):
        temperature = COLD + (HOT - COLD) * step / steps
        plant.set_temperature(temperature - REFERENCE_C)
        await harness.cycles(STEP_CYCLES)
        # After a loss the sequencer presets vctrl to vmid, so that sample is left out.
        if harness.outputs.get("locked") != 1 or harness.state() != LOCKED:
            lost_at = temperature
            break
        voltage = plant.control_voltage()
        margin = min(margin, tap_margin(voltage, plant.vlow, plant.vhigh))
        peak = max(peak, voltage)
    figure("walk_held", int(lost_at is None))
    figure("walk_margin_mv", margin * 1e3)
    figure("walk_peak_vctrl_v", peak)
    if lost_at is None:
        figure("walk_end_vctrl_v", plant.control_voltage())
        harness.dut._log.info(f"{CORNER}: lock held from {COLD:.0f} to {HOT:.0f} C in band {band} at word "
                              f"{ratio(word):.5f}, vctrl {start_voltage:.4f} to {plant.control_voltage():.4f} V, "
                              f"nearest tap {margin * 1e3:.1f} mV away")
    else:
        figure("walk_lost_at_c", lost_at)
        harness.fail(f"{CORNER}: lock lost at {lost_at:.1f} C in band {band} at word {ratio(word):.5f}, vctrl from "
                     f"{start_voltage:.4f} V up to {peak:.4f} V against the high tap at {plant.vhigh:.4f} V; the band "
                     f"would lock at {hot_point:.4f} V at {HOT:.0f} C")
    finish(harness)


def main(argv=None):
    import runner

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "temperature_walk")
    arguments = parser.parse_args(argv)
    held_everywhere = True
    for corner in arguments.corners:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        case = ROOT / "tests" / "cases" / f"model_{corner}.json"
        passed, found = runner.run_cases(arguments.build / corner, case, 1, module=Path(__file__))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        processor = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        for name, value in found.items():
            print(f"{corner} {name} = {value:g}")
        held = passed.get("walk_cold_to_hot", False)
        held_everywhere &= held
        scans = [name for name in passed if name.startswith("search_point")]
        missed = [name for name in scans if not passed[name]]
        print(f"{corner}: temperature walk {COLD:.0f} to {HOT:.0f} C at {RATE_K_PER_MS:g} K/ms with the band frozen "
              f"from the highest of {len(scans) - len(missed)} search points ({len(missed)} did not lock): lock "
              f"{'held' if held else 'not held'}, nearest tap {found.get('walk_margin_mv', math.nan):.1f} mV away "
              f"({processor:.0f} s of processor time, {time.monotonic() - start:.0f} s)", flush=True)
    return 0 if held_everywhere else 1


if __name__ == "__main__":
    sys.exit(main())
