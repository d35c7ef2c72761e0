"""Time-domain loop model, one reference cycle a step."""

import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model.loop import check_positive

NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)


def _axis(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"the {name} column needs at least two points")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} column holds a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"the {name} column must rise strictly")
    return values


def _column(values, size, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,) or not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} column must hold {size} finite values")
    return values


class Table:
    """Piecewise-linear table, extended beyond its ends along the end segments."""

    def __init__(self, x, y, names):
        self.x = _axis(x, names[0])
        self.y = _column(y, self.x.size, names[1])
        self.slopes = np.diff(self.y) / np.diff(self.x)

    def segment(self, x):
        index = np.clip(np.searchsorted(self.x, x) - 1, 0, self.slopes.size - 1)
        slope = self.slopes[index]
        return slope, self.y[index] - slope * self.x[index]

    def __call__(self, x):
        slope, offset = self.segment(x)
        return offset + slope * x


class Transfer(Table):
    """Detector and pump: net charge (C) a cycle against the time (s) by which ref leads fb."""

    def __init__(self, error, charge):
        super().__init__(error, charge, ("phase error", "charge"))

    @classmethod
    def line(cls, icp):
        check_positive(icp=icp)
        return cls([-1.0, 1.0], [-icp, icp])


class Tuning(Table):
    """Oscillator frequency (Hz) against vctrl (V) of one band."""

    def __init__(self, voltage, frequency):
        super().__init__(voltage, frequency, ("vctrl", "frequency"))

    @classmethod
    def line(cls, f0, kvco, v0):
        check_positive(f0=f0, kvco=kvco)
        return cls([v0 - 1, v0 + 1], [f0 - kvco, f0 + kvco])

    def cycles(self, trajectory, dt):
        """Oscillator cycles counted over DT along a vctrl trajectory.

        The segment at the starting voltage is integrated exactly, and the table's departure from
        it by Gauss-Legendre quadrature, so a straight line is exact however fast vctrl moves."""
        slope, offset = self.segment(trajectory.voltage(0.0))
        exact = offset * dt + slope * trajectory.integral(dt)
        if self.slopes.size == 1 or dt <= 0:
            return exact
        volts = trajectory.voltage((NODES + 1) * dt / 2)
        departure = self(volts) - (offset + slope * volts)
        return exact + np.dot(WEIGHTS, departure) * dt / 2


def count_time(tuning, trajectory, cycles, tolerance=1e-21):
    """Time after which an oscillator on TUNING has counted CYCLES along a vctrl trajectory (Newton)."""
    dt = max(cycles, 0.0) / tuning(float(trajectory.voltage(0.0)))
    for _ in range(50):
        vctrl = float(trajectory.voltage(dt))
        frequency = tuning(vctrl)
        if frequency <= 0:
            raise ValueError(f"the tuning table gives {frequency:.3g} Hz at {vctrl:.3g} V")
        correction = (tuning.cycles(trajectory, dt) - cycles) / frequency
        dt -= correction
        if abs(correction) < tolerance:
            return max(dt, 0.0)
    raise ValueError("the oscillator edge did not converge")


class Trajectory:
    """vctrl after a given state with a constant current into it.

    The mean voltage (C1 vc1 + C2 vctrl)/C ramps with the current, and the difference vctrl - vc1
    relaxes to its end value with tau = R1 C1 C2 / C. This is the exact state-space solution."""

    def __init__(self, loop_filter, vctrl, vc1, current):
        self.loop_filter = loop_filter
        self.mean = (loop_filter.c1 * vc1 + loop_filter.c2 * vctrl) / loop_filter.total
        self.difference = vctrl - vc1
        self.current = current
        self.settled = current * loop_filter.r1 * loop_filter.beta

    def mean_at(self, t):
        return self.mean + self.current * t / self.loop_filter.total

    def difference_at(self, t):
        return self.settled + (self.difference - self.settled) * np.exp(-t / self.loop_filter.tau)

    def voltage(self, t):
        return self.mean_at(t) + self.loop_filter.beta * self.difference_at(t)

    def c1_voltage(self, t):
        return self.mean_at(t) - self.loop_filter.c2 / self.loop_filter.total * self.difference_at(t)

    def integral(self, t):
        ramp = self.mean * t + self.current * t ** 2 / (2 * self.loop_filter.total)
        tau = self.loop_filter.tau
        relax = self.settled * t + (self.difference - self.settled) * tau * (1 - math.exp(-t / tau))
        return ramp + self.loop_filter.beta * relax


class HeldTrajectory:
    """vctrl tied to vmid by the preset switch, while C1 charges to it through R1."""

    def __init__(self, loop_filter, vmid, vc1):
        self.loop_filter, self.vmid, self.vc1 = loop_filter, vmid, vc1

    def voltage(self, t):
        return np.full(np.shape(t), self.vmid)

    def c1_voltage(self, t):
        tau = self.loop_filter.r1 * self.loop_filter.c1
        return self.vmid + (self.vc1 - self.vmid) * math.exp(-t / tau)

    def integral(self, t):
        return self.vmid * t


@dataclass
class Filter:
    r1: float
    c1: float
    c2: float

    def __post_init__(self):
        check_positive(r1=self.r1, c1=self.c1, c2=self.c2)
        self.total = self.c1 + self.c2
        self.beta = self.c1 / self.total
        self.tau = self.r1 * self.c1 * self.c2 / self.total


@dataclass
class Cycle:
    """One reference cycle: the pair the detector closed in it (NaN if none), and vctrl and the
    oscillator frequency at its reference edge before any charge."""
    error: float
    vctrl: float
    frequency: float
    fb: float
    charge: float
    fb_edges: list = field(default_factory=list)


class SampledLoop:
    """Reference, detector and pump, filter, oscillator and divider, one reference cycle a step.

    The detector pairs each reference edge with a divider edge like a tri-state detector: the
    earlier edge waits, a second edge of the same input is dropped, and the pair's net charge is
    placed as one packet at the later edge. Between events the filter and the oscillator phase
    are advanced exactly. The divider takes a new ratio from RATIOS at every output edge of the
    oscillator, and fb follows that edge after DELAY.

    The state is read and set through time (the next reference edge), vctrl, vc1, remaining
    (oscillator cycles left in the divide cycle) and phase. The bench may change band, pump,
    preset, leakage (A drawn from vctrl) and ratios between steps, and may add to injections,
    packets (time, charge) that another block puts onto vctrl, in time order."""

    def __init__(self, tuning, ratios, fref=100e6, icp=30e-6, r1=20.7e3, c1=56e-12, c2=2.4e-12,
                 transfer=None, leakage=0.0, delay=0.0, vmid=0.6):
        check_positive(fref=fref)
        self.period = 1 / fref
        if not 0 <= delay < self.period / 2:
            raise ValueError("the divider delay must lie within 0 to half a reference period")
        self.loop_filter = Filter(r1, c1, c2)
        self.tunings = tuning if isinstance(tuning, dict) else {0: tuning}
        if not self.tunings:
            raise ValueError("no tuning table")
        self.band = next(iter(self.tunings))
        self.transfer = transfer if transfer is not None else Transfer.line(icp)
        self.ratios = ratios
        self.leakage, self.delay, self.vmid = leakage, delay, vmid
        self.pump, self.preset = True, False
        self.injections = deque()

        # locked start, a divider edge on the first reference edge
        self.time = 0.0
        self.vctrl = self.vc1 = vmid
        self.remaining = 0.0
        self.pending = None
        self.fb_due = []
        self.phase = 0.0

    @classmethod
    def from_loop(cls, loop, ratios=None, vmid=0.6, **options):
        """Straight-line pump and oscillator of a Loop, locked at vmid."""
        if ratios is None:
            ratios = Mash11(loop.ratio)
        tuning = Tuning.line(loop.f_out, loop.kvco, vmid)
        return cls(tuning, ratios, loop.fref, loop.icp, loop.r1, loop.c1, loop.c2,
                   delay=loop.delay, vmid=vmid, **options)

    # sources

    def next_ratio(self):
        if isinstance(self.ratios, (int, float)):
            return self.ratios
        if not hasattr(self.ratios, "__next__"):
            self.ratios = iter(self.ratios)
        return next(self.ratios)

    @property
    def tuning(self):
        return self.tunings[self.band]

    def frequency(self):
        return self.tuning(self.vmid if self.preset else self.vctrl)

    def trajectory(self):
        if self.preset:
            return HeldTrajectory(self.loop_filter, self.vmid, self.vc1)
        return Trajectory(self.loop_filter, self.vctrl, self.vc1, -self.leakage)

    # exact advance between events

    def advance(self, dt):
        trajectory = self.trajectory()
        self.remaining -= self.tuning.cycles(trajectory, dt)
        self.vctrl, self.vc1 = float(trajectory.voltage(dt)), float(trajectory.c1_voltage(dt))

    def time_to_count(self, cycles):
        """Time after which the oscillator has counted CYCLES from the present state."""
        return count_time(self.tuning, self.trajectory(), cycles)

    # detector and pump

    def detect(self, edge, t, cycle):
        if self.pending is None:
            self.pending = (edge, t)
            return
        if self.pending[0] == edge:
            return
        ref, fb = (t, self.pending[1]) if edge == "ref" else (self.pending[1], t)
        self.pending = None
        charge = self.transfer(fb - ref) if self.pump and not self.preset else 0.0
        self.vctrl += charge / self.loop_filter.c2
        cycle.error, cycle.fb, cycle.charge = fb - ref, fb, cycle.charge + charge

    # one reference cycle

    def step(self):
        start, end = self.time, self.time + self.period
        cycle = Cycle(math.nan, self.vctrl, self.frequency(), math.nan, 0.0)
        self.detect("ref", start, cycle)

        now = start
        while True:
            oscillator = now + self.time_to_count(self.remaining)
            fb = self.fb_due[0] if self.fb_due else math.inf
            injection = self.injections[0][0] if self.injections else math.inf
            if injection < now:
                raise ValueError(f"an injection at {injection:.6g} s comes before the loop's time {now:.6g} s")
            if min(oscillator, fb, injection) >= end:
                break
            if injection < min(oscillator, fb):
                self.advance(injection - now)
                now, charge = self.injections.popleft()
                self.vctrl += charge / self.loop_filter.c2
            elif fb <= oscillator:
                self.advance(fb - now)
                now = self.fb_due.pop(0)
                cycle.fb_edges.append(now)
                self.detect("fb", now, cycle)
            else:
                self.advance(oscillator - now)
                now = oscillator
                self.remaining = float(self.next_ratio())
                self.fb_due.append(now + self.delay)

        self.advance(end - now)
        self.time = end
        return cycle

    def run(self, cycles):
        """Per cycle: error (s), vctrl (V), frequency (Hz), fb edge time (s) and charge (C), as arrays."""
        records = [self.step() for _ in range(cycles)]
        return {name: np.array([getattr(record, name) for record in records])
                for name in ("error", "vctrl", "frequency", "fb", "charge")}

    # phase

    @property
    def phase(self):
        """Time by which the waiting or next reference edge leads its divider edge (no charge between)."""
        if self.pending is not None and self.pending[0] == "fb":
            return self.pending[1] - self.time
        ref = self.pending[1] if self.pending is not None else self.time
        fb = self.fb_due[0] if self.fb_due else self.time + self.time_to_count(self.remaining) + self.delay
        return fb - ref

    @phase.setter
    def phase(self, error):
        """Place the divider edge ERROR after the next reference edge (before it when negative).

        A divider edge in the past is set as waiting at the detector, and the divide cycle it
        started is counted on at the present frequency."""
        self.pending = None
        oscillator = error - self.delay
        if oscillator >= 0:
            self.fb_due = []
            self.remaining = self.tuning.cycles(self.trajectory(), oscillator)
        elif error >= 0:
            self.fb_due = [self.time + error]
            self.remaining = float(self.next_ratio()) + oscillator * self.frequency()
        else:
            self.fb_due = []
            self.pending = ("fb", self.time + error)
            self.remaining = float(self.next_ratio()) + oscillator * self.frequency()


class Mash11:
    """MASH 1-1 modulator of rtl/mash11.sv, one ratio per divider edge.

    Two 24-bit accumulators, ratio n_int + c1 + c2 - c2' held within 16 to 31, and one LSB of
    dither from the 23-bit LFSR x^23 + x^18 + 1 when dither is on."""

    BITS = 24
    SEED = 0x5CE3A1

    def __init__(self, word, dither=False):
        self.n_int = int(math.floor(word))
        self.frac = round((word - self.n_int) * 2 ** self.BITS)
        if self.frac == 2 ** self.BITS:
            self.n_int, self.frac = self.n_int + 1, 0
        if not 0 <= self.n_int < 32:
            raise ValueError(f"word {word} has no 5-bit integer part")
        self.dither = dither
        self.reset()

    def reset(self):
        self.sum1 = self.sum2 = 0
        self.carry2_last = 0
        self.lfsr = self.SEED

    def __iter__(self):
        return self

    def __next__(self):
        one = 2 ** self.BITS
        dither = int(self.dither) & self.lfsr & 1
        next1 = self.sum1 + self.frac + dither
        next2 = self.sum2 + self.sum1 + self.frac + dither
        carries = next2 >> self.BITS
        carry2 = (carries - (next1 >> self.BITS)) & 1
        ratio = min(max(self.n_int + carries - self.carry2_last, 16), 31)

        self.sum1, self.sum2 = next1 % one, next2 % one
        self.carry2_last = carry2
        self.lfsr = ((self.lfsr << 1) & 0x7FFFFF) | (((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1)
        return ratio
