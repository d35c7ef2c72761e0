"""Analog side of oro-spread as the controller sees it, advanced from one clock edge to the next."""

import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.loop import check_positive
from model.sampled import Filter, HeldTrajectory, Trajectory, Transfer, Tuning, count_time

BANDS = 16
CHAIN_MIN = 16                  # divide ratio at p = 0
TRIM_NOMINAL = 16
TRIM_CODES = 32
TRIM_CAPACITANCE = 0.5e-12
ON_TIME = 0.2e-9                # both pump sources on together at zero error
COMPARATOR_DELAY = 1.5e-9
WRONG_FIRST = 5 / 8
TAP_TCAP, TAP_LOW, TAP_HIGH, TAP_MID = range(4)


class CaseError(ValueError):
    """A plant case file that is missing or does not hold what the plant needs."""


@dataclass
class Case:
    vdd: float
    fref: float
    tunings: dict
    transfer: Transfer
    up: float                   # up current at vmid and the nominal code
    dn: float
    trim_step: float            # up current's change a code, as a fraction of the nominal
    r1: float
    c1: float
    c2: float
    leakage: float              # drawn from vctrl by the control input
    delay: float                # oscillator edge to fb edge
    vlow: float                 # window taps
    vhigh: float
    pump_vctrl: np.ndarray      # pump output voltages of the source currents below
    up_table: np.ndarray        # up current at the nominal code
    dn_table: np.ndarray
    kickback: float             # net charge drawn from vctrl by each window decision

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise CaseError(f"cannot read the plant case {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise CaseError(f"{path} is not JSON: {error}") from None
        try:
            return cls.from_dict(data)
        except (KeyError, TypeError, ValueError) as error:
            raise CaseError(f"{path}: {error!r}") from None

    @classmethod
    def from_dict(cls, data):
        tunings = {}
        for band in range(BANDS):
            curve = data["tuning"][str(band)]
            tunings[band] = Tuning(curve["vctrl_v"], curve["frequency_hz"])
        table = data["charge_table"]
        pump, loop_filter, window = data["pump"], data["filter"], data["window"]
        sources = pump["over_vctrl"]
        case = cls(vdd=float(data["vdd_v"]), fref=float(data["fref_hz"]), tunings=tunings,
                   transfer=Transfer(table["phase_s"], table["charge_c"]),
                   up=float(pump["up_a"]), dn=float(pump["dn_a"]), trim_step=float(pump["trim_step_pct"]) / 100,
                   r1=float(loop_filter["r1_ohm"]), c1=float(loop_filter["c1_f"]), c2=float(loop_filter["c2_f"]),
                   leakage=float(loop_filter["leakage_a"]), delay=float(data["divider_delay_s"]),
                   vlow=float(window["vlow_v"]), vhigh=float(window["vhigh_v"]),
                   pump_vctrl=np.array(sources["vctrl_v"], float), up_table=np.array(sources["up_a"], float),
                   dn_table=np.array(sources["dn_a"], float), kickback=float(data["comparator"]["kickback_c"]))
        check_positive(vdd=case.vdd, fref=case.fref, up=case.up, dn=case.dn, trim_step=case.trim_step)
        if not 0 < case.vlow < case.vdd / 2 < case.vhigh < case.vdd:
            raise ValueError(f"window taps {case.vlow!r} and {case.vhigh!r} V do not enclose vmid inside the supply")
        shapes = {case.pump_vctrl.shape, case.up_table.shape, case.dn_table.shape}
        if len(shapes) != 1 or case.pump_vctrl.ndim != 1 or case.pump_vctrl.size < 1:
            raise ValueError("the pump's currents over vctrl are not one list of each")
        if not (np.all(np.diff(case.pump_vctrl) > 0) and np.all(case.up_table > 0) and np.all(case.dn_table > 0)):
            raise ValueError("the pump's currents over vctrl do not rise in vctrl or are not positive")
        if not (math.isfinite(case.kickback) and case.kickback >= 0):
            raise ValueError(f"the comparator's kickback {case.kickback!r} C")
        if not math.isfinite(case.leakage):
            raise ValueError(f"the leakage {case.leakage!r} is not finite")
        if not 0 <= case.delay < 0.5 / case.fref:
            raise ValueError(f"the divider delay {case.delay!r} s lies outside half a reference period")
        return case


class Plant:
    """Oscillator, divider, detector and pump, filter, trim capacitor and comparator.

    The bench sets the controller's outputs with drive() and then moves the plant from event to
    event: advance() to a time, ref_edge() at a rising reference edge, fb_edge() at the divider edge
    that next_fb() gave, and decide() at a rising comparator clock. Between events the filter and
    the oscillator phase follow the exact trajectories of the sampled model, and every charge lands
    as a packet at the edge that closes it.

    Knobs: mismatch (A) adds to the up source, tuning_scale scales every band's frequency, pinned (V)
    ties vctrl to a source, also by pin() and unpin() while running, and extra_delay (s) adds to the
    divider's delay, which moves fb's edges against the reference's while the loop is open. offset (V)
    adds to the comparator's reference on every tap, window (V, V) replaces the case's taps, and
    drift (a share a kelvin) moves every band's frequency with set_temperature()."""

    def __init__(self, case, seed=1, mismatch=0.0, tuning_scale=1.0, pinned=None, extra_delay=0.0, offset=0.0,
                 window=None, drift=0.0):
        self.case = case
        if not (math.isfinite(extra_delay) and extra_delay >= 0):
            raise ValueError(f"extra delay {extra_delay} s")
        self.delay = case.delay + extra_delay
        check_positive(tuning_scale=tuning_scale)
        if not (math.isfinite(offset) and math.isfinite(drift)):
            raise ValueError(f"comparator offset {offset} V or drift {drift} a kelvin")
        self.tuning_scale, self.drift, self.temperature_change = tuning_scale, drift, 0.0
        self.tunings = self.scaled_tunings()
        self.loop_filter = Filter(case.r1, case.c1, case.c2)
        self.vmid = case.vdd / 2
        self.vlow, self.vhigh = window if window is not None else (case.vlow, case.vhigh)
        self.offset = offset
        self.mismatch = mismatch
        self.pinned = pinned
        self.random = random.Random(seed)

        # controller outputs as they leave reset
        self.en, self.pump_en, self.force, self.preset = True, False, False, True
        self.trim, self.trim_mode, self.band, self.sync, self.tap, self.p = TRIM_NOMINAL, False, 0, True, TAP_TCAP, 0

        # the filter starts discharged
        self.time = 0.0
        self.vctrl = self.vc1 = 0.0
        self.tcap = self.vmid
        self.cycles = 0.0
        self.remaining = 0.0
        self.fb_due = None
        self.pending = None
        self.last_tap = None
        self.count_end = None

    # controller outputs

    def drive(self, en=None, pump_en=None, force_pfd=None, preset=None, trim=None, trim_mode=None, band=None,
              sync=None, tap=None, p=None):
        """Outputs of the controller from the present time on; None leaves one as it is."""
        held = not self.counting
        integrating = self.trim_mode
        given = {"en": en, "pump_en": pump_en, "force": force_pfd, "preset": preset, "trim": trim,
                 "trim_mode": trim_mode, "band": band, "sync": sync, "tap": tap, "p": p}
        for name, value in given.items():
            if value is None:
                continue
            value = int(value) if name in ("trim", "band", "tap", "p") else bool(value)
            if value != getattr(self, name):
                setattr(self, name, value)
                if name in ("en", "preset", "band", "sync"):
                    self.count_end = None
        if not (0 <= self.trim < TRIM_CODES and self.band in self.tunings and 0 <= self.tap < 4
                and 0 <= self.p < CHAIN_MIN):
            raise ValueError(f"trim {self.trim}, band {self.band}, tap {self.tap} or p {self.p} out of range")
        self.vctrl = self.control_voltage()
        # the trim capacitor follows vctrl until its switch opens for an integration
        if not (integrating and self.trim_mode):
            self.tcap = self.vctrl
        if self.force or not self.counting:
            self.pending = None
        if not self.counting:
            self.fb_due = None
        elif held:
            # the chain restarts, its first fb edge 16 + p cycles and the delay later
            self.remaining = float(CHAIN_MIN + self.p)
            self.count_end = None

    def pin(self, voltage):
        self.pinned = float(voltage)
        self.vctrl = self.pinned
        self.count_end = None

    def unpin(self):
        self.pinned = None
        self.count_end = None

    # oscillator and filter

    def scaled_tunings(self):
        scale = self.tuning_scale * (1 + self.drift * self.temperature_change)
        return {band: Tuning(tuning.x, tuning.y * scale) for band, tuning in self.case.tunings.items()}

    def rescale(self, tuning_scale):
        """Every band's frequency scaled anew, as the tuning_scale knob does at the start."""
        check_positive(tuning_scale=tuning_scale)
        self.tuning_scale = float(tuning_scale)
        self.tunings = self.scaled_tunings()
        self.count_end = None

    def set_temperature(self, change):
        """Every band's frequency moved by the drift over CHANGE kelvin from where the case was measured."""
        if not math.isfinite(change):
            raise ValueError(f"temperature change {change} K")
        self.temperature_change = float(change)
        self.tunings = self.scaled_tunings()
        self.count_end = None

    @property
    def tuning(self):
        return self.tunings[self.band]

    @property
    def counting(self):
        return self.en and not self.sync

    def control_voltage(self):
        return float(self.trajectory().voltage(0.0))

    def frequency(self):
        return float(self.tuning(self.control_voltage())) if self.en else 0.0

    def trajectory(self):
        if self.pinned is not None:
            return HeldTrajectory(self.loop_filter, self.pinned, self.vc1)
        if self.preset:
            return HeldTrajectory(self.loop_filter, self.vmid, self.vc1)
        return Trajectory(self.loop_filter, self.vctrl, self.vc1, -self.case.leakage)

    def time_to_count(self, cycles):
        """Time after which the oscillator has counted CYCLES from now."""
        return count_time(self.tuning, self.trajectory(), cycles, tolerance=1e-18)

    def end_of_count(self):
        """Time at which the divider's present count runs out, kept until the trajectory changes."""
        if self.count_end is None:
            self.count_end = self.time + self.time_to_count(self.remaining)
        return self.count_end

    def advance(self, t):
        dt = t - self.time
        if dt < 0:
            raise ValueError(f"the plant is at {self.time:.6e} s and cannot go back to {t:.6e} s")
        if dt == 0:
            return
        if self.counting and self.fb_due is None and self.end_of_count() <= t:
            self.fb_due = self.end_of_count() + self.delay
        trajectory = self.trajectory()
        if self.en:
            counted = float(self.tuning.cycles(trajectory, dt))
            self.cycles += counted
            if self.counting:
                self.remaining -= counted
        self.vctrl, self.vc1 = float(trajectory.voltage(dt)), float(trajectory.c1_voltage(dt))
        self.time = t

    # divider

    def next_fb(self):
        """Time of the next rising fb edge if nothing changes before it (inf while the chain holds)."""
        if not self.counting:
            return math.inf
        if self.fb_due is not None:
            return self.fb_due
        return self.end_of_count() + self.delay

    def fb_edge(self, p=None):
        """Take the rising fb edge that next_fb() gave and return its time.

        P, as the modulator holds it at the edge, sets the length of the period that the edge starts."""
        if p is not None:
            self.drive(p=p)
        t = self.next_fb()
        if not math.isfinite(t):
            raise ValueError("no fb edge is due while the chain holds")
        self.advance(t)
        self.fb_due = None
        self.remaining += CHAIN_MIN + self.p
        self.count_end = None
        self.detect("fb", t)
        return t

    # detector and pump

    def sources(self, voltage):
        """Up and down currents with the pump's output at VOLTAGE, at the present trim code."""
        case = self.case
        up = float(np.interp(voltage, case.pump_vctrl, case.up_table))
        dn = float(np.interp(voltage, case.pump_vctrl, case.dn_table))
        return up * (1 + case.trim_step * (self.trim - TRIM_NOMINAL)) + self.mismatch, dn

    def zero_charge(self, voltage):
        """Net charge of one pair at zero phase error with the output at VOLTAGE, at the present trim code.

        The detector-and-pump sweep gives it at vmid and the nominal code, and the sources' change
        away from there flows for the time that both are on."""
        up, dn = self.sources(voltage)
        return float(self.case.transfer(0.0)) + (up - dn - (self.case.up - self.case.dn)) * ON_TIME

    def charge(self, error, voltage=None):
        """Net charge of one pair whose reference edge leads by ERROR, at the present trim code."""
        voltage = self.vctrl if voltage is None else voltage
        up, _ = self.sources(voltage)
        nominal = float(np.interp(voltage, self.case.pump_vctrl, self.case.up_table))
        return (float(self.case.transfer(error)) - float(self.case.transfer(0.0)) + self.zero_charge(voltage)
                + (up - nominal) * max(error, 0.0))

    def trim_charge(self):
        return self.zero_charge(self.tcap)

    def ref_edge(self, t):
        self.advance(t)
        if self.force:
            if self.pump_en:
                self.deliver(self.trim_charge() if self.trim_mode else self.charge(0.0))
            return
        self.detect("ref", t)

    def detect(self, edge, t):
        """Pair the edges like a tri-state detector: the earlier waits and a second of its kind is dropped.

        With the pump off we keep the newest edge instead, so the pair that the pump first acts on
        is never one that has waited through the chain's restart."""
        if self.force or not self.counting:
            self.pending = None
            return
        if self.pending is None or (self.pending[0] == edge and not self.pump_en):
            self.pending = (edge, t)
            return
        if self.pending[0] == edge:
            return
        ref, fb = (t, self.pending[1]) if edge == "ref" else (self.pending[1], t)
        self.pending = None
        if self.pump_en:
            self.deliver(self.charge(fb - ref))

    def deliver(self, charge):
        """A charge packet onto the trim capacitor or the filter; the pump cannot take either past a rail."""
        if self.trim_mode:
            self.tcap = min(max(self.tcap + charge / TRIM_CAPACITANCE, 0.0), self.case.vdd)
        elif self.pinned is None and not self.preset:
            self.vctrl = min(max(self.vctrl + charge / self.loop_filter.c2, 0.0), self.case.vdd)
            self.count_end = None

    # comparator

    def decide(self):
        """Decision at a rising comparator clock now; the output follows COMPARATOR_DELAY later.

        The first decision after a tap change is wrong with probability WRONG_FIRST. A decision on a
        window tap draws the kickback from vctrl."""
        vctrl = self.control_voltage()
        level, reference = {TAP_TCAP: (self.tcap, vctrl), TAP_LOW: (vctrl, self.vlow),
                            TAP_HIGH: (vctrl, self.vhigh), TAP_MID: (vctrl, self.vmid)}[self.tap]
        above = level > reference + self.offset
        if self.tap != self.last_tap and self.random.random() < WRONG_FIRST:
            above = not above
        self.last_tap = self.tap
        if self.tap != TAP_TCAP and not self.force:
            self.deliver(-self.case.kickback)
        return above


def fit_frequency(times, cycles):
    """Mean oscillator frequency (Hz) over a run of (time, cycle count) samples, by least squares."""
    times, cycles = np.asarray(times, float), np.asarray(cycles, float)
    if times.size < 3 or times.shape != cycles.shape:
        raise ValueError("at least three samples of time and count")
    if not (np.isfinite(times).all() and np.isfinite(cycles).all()):
        raise ValueError("a time or count that is not finite")
    slope, _ = np.polyfit(times - times[0], cycles - cycles[0], 1)
    return float(slope)


def spread_profile(samples, width=32):
    """Oscillator frequency of (time, count, frequency) samples averaged over WIDTH edges, against time.

    Each average is placed at the middle of its window, and the last window is left out."""
    if not samples:
        raise ValueError("no samples")
    times = [time for time, _, _ in samples]
    frequencies = [frequency for _, _, frequency in samples]
    if not all(math.isfinite(value) for value in times + frequencies):
        raise ValueError("a time or frequency that is not finite")
    smooth = [sum(frequencies[k:k + width]) / width for k in range(len(frequencies) - width)]
    if not smooth:
        raise ValueError(f"{len(samples)} samples do not fill one window of {width}")
    return times[width // 2:width // 2 + len(smooth)], smooth


def spread_figures(samples, width=32):
    """Deviation (Hz) and rate (Hz) of a down-spread from the oscillator frequency at each edge.

    The frequency is averaged over WIDTH edges against the modulator's ripple. The period is read
    between crossings of the middle level, each counted only after the frequency has been a quarter
    of the swing on the other side, since the ripple crosses the level several times.

    Averaging over a time tau takes tau times the rate off a triangle's deviation as a fraction
    (1.0 % for 32 edges at 100 MHz and 31.5 kHz), so we put that share back."""
    middle_times, smooth = spread_profile(samples, width)
    top, bottom = max(smooth), min(smooth)
    level, margin = (top + bottom) / 2, (top - bottom) / 4
    crossings = {"falling": [], "rising": []}
    side = None
    for time, frequency in zip(middle_times, smooth):
        if frequency > level + margin:
            side = "high"
        elif frequency < level - margin:
            side = "low"
        elif side == "high" and frequency < level:
            crossings["falling"].append(time)
            side = None
        elif side == "low" and frequency > level:
            crossings["rising"].append(time)
            side = None
    periods = [b - a for times in crossings.values() for a, b in zip(times, times[1:])]
    span = samples[-1][0] - samples[0][0]
    if not periods or span < 2 * sum(periods) / len(periods):
        raise ValueError(f"the samples over {span * 1e6:.3g} us hold fewer than two whole periods of the spread")
    rate = len(periods) / sum(periods)
    averaging = width * span / (len(samples) - 1)
    return (top - bottom) / (1 - averaging * rate), rate


def output_spectrum(samples, rbw=1e6):
    """The output's spectrum about its mean frequency in a resolution bandwidth RBW: (offsets in Hz,
    powers as a share of the whole output power), from (time, count, frequency) samples at evenly
    spaced edges.

    The oscillator's cycle count at the edges is the output's phase, so it gives the output's complex
    envelope about its mean frequency. Hann-windowed segments whose equivalent noise bandwidth is RBW,
    averaged, read a carrier's whole power at its frequency and a spread output's power within RBW, as
    a spectrum analyser does."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples, too few for a spectrum")
    times = np.array([time for time, _, _ in samples], float)
    counts = np.array([count for _, count, _ in samples], float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(counts))):
        raise ValueError("a time or count that is not finite")
    steps = np.diff(times)
    step = float(np.mean(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("the samples are not evenly spaced")
    length = round(1.5 / (step * rbw))
    if len(samples) < 4 * length:
        raise ValueError(f"{len(samples)} samples hold fewer than four windows of {length}")

    elapsed = times - times[0]
    mean_frequency = (counts[-1] - counts[0]) / elapsed[-1]
    envelope = np.exp(2j * np.pi * (counts - counts[0] - mean_frequency * elapsed))
    window = np.hanning(length)
    points = 8 * 2 ** math.ceil(math.log2(length))
    starts = range(0, len(envelope) - length + 1, length // 2)
    spectrum = np.mean([np.abs(np.fft.fft(window * envelope[start:start + length], points)) ** 2
                        for start in starts], axis=0) / np.sum(window) ** 2
    offsets = np.fft.fftfreq(points, step)
    order = np.argsort(offsets)
    return offsets[order], spectrum[order]


def peak_reduction_db(samples, rbw=1e6):
    """How far the spread lowers the output spectrum's peak in a resolution bandwidth RBW (dB), against
    an unspread carrier of the same power (output_spectrum)."""
    _, spectrum = output_spectrum(samples, rbw)
    return float(-10 * np.log10(np.max(spectrum)))
