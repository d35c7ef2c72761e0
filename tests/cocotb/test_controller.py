"""Closed-loop cases of the controller against the analog plant, run in Icarus by cocotb."""

import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.plant import (COMPARATOR_DELAY, ON_TIME, Case, Plant, fit_frequency, output_spectrum,  # noqa: E402
                         peak_reduction_db, spread_figures)

CASE_FILE = Path(os.environ.get("PLANT_CASE", ROOT / "tests" / "cases" / "model_tt.json"))

# times in ps
HALF_PERIOD = 5_000
REF_PERIOD = 2 * HALF_PERIOD
FB_HIGH = 3_000
FREF = 100e6

# register map
WORD, STEP, HALF, CONTROL, STATUS, CALIBRATION = range(6)
SPREAD_EN, DITHER_EN, OVERRIDE_EN = 1 << 0, 1 << 1, 1 << 2
LOCKED_BIT, TRIM_FAIL_BIT, BAND_FAIL_BIT, REFUSED_BIT = 1 << 0, 1 << 1, 1 << 2, 1 << 3
LOCK_FAIL_BIT, WAITING_BIT = 1 << 7, 1 << 8
BIAS, TRIM, SEARCH, ACQUIRE, LOCKED, FAILED = 0, 1, 2, 3, 4, 7

WORD_MIN = 458017997            # ceil(27.3 * 2^24)
WORD_MAX = 481506099            # floor(28.7 * 2^24)
WORD_28 = 28 << 24
STEP_RESET, HALF_RESET = 1480, 1587

# pass marks
LOCK_PPM = 50
DEVIATION_MHZ = (13.3, 14.7)
RATE_KHZ = (29.925, 33.075)
LOCK_LIMIT_US = 120
LOCK_TIME_US = 40
MEASURE_CYCLES = 1000

OUTPUTS = ("en", "pump_en", "force_pfd", "preset", "trim", "trim_mode", "band", "sync", "tap", "p", "out_en",
           "locked", "cmp_clk", "read_data")
TO_PLANT = ("en", "pump_en", "force_pfd", "preset", "trim", "trim_mode", "band", "sync", "tap", "p")
RESET_LEVELS = {"en": 1, "pump_en": 0, "force_pfd": 0, "preset": 1, "trim_mode": 0, "sync": 1, "out_en": 0,
                "locked": 0}


def ratio(word):
    return word / 2 ** 24


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Answer:
    """An event that carries the value it was set with."""

    def __init__(self):
        self.event = Event()
        self.value = None

    def set(self, value=None):
        self.value = value
        self.event.set()

    async def wait(self):
        await self.event.wait()
        return self.value


class Harness:
    """Drives ref, fb and cmp_out from the plant and closes the loops.

    One task owns the timeline. At each rising ref edge it moves the plant to that time with the
    outputs that held before it, takes the edge, and then reads the outputs that the edge set. At
    each fb edge it gives the plant p as the modulator holds it. Register accesses and reset are
    queued here and carried out at falling ref edges."""

    def __init__(self, dut, plant, fb_skew=0):
        self.dut, self.plant = dut, plant
        self.fb_skew = fb_skew
        self.ref_stop = None
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.origin = (int(get_sim_time("ps")) // REF_PERIOD + 1) * REF_PERIOD
        self.cycle = 0
        self.outputs = {}
        self.unknown = set()
        self.requests = []
        self.strobe = None
        self.restore_address = False
        self.waits = []
        self.samples = None
        self.status = None
        self.states = []
        self.lock_changes = []
        self.released_at = None
        self.failures = []

        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.cmp_out.value = 0
        dut.rst_n.value = 0
        dut.write.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0

    def start(self):
        cocotb.start_soon(self.timeline())
        cocotb.start_soon(self.comparator())

    def fail(self, text):
        self.failures.append(text)
        self.dut._log.error(text)

    @property
    def now_us(self):
        return self.cycle * REF_PERIOD * 1e-6

    # timeline

    async def timeline(self):
        """The logic's fb edges follow the plant's by fb_skew (ps), and ref has no edges inside ref_stop."""
        edge = 0
        rises = []
        fb_fall = None
        read_only = False
        while True:
            ref_at = edge * HALF_PERIOD
            fb_exact = self.plant.next_fb()
            fb_at = round(fb_exact * 1e12) if math.isfinite(fb_exact) else math.inf
            # an fb edge within the picosecond goes first if it is earlier
            if fb_at < ref_at or (fb_at == ref_at and fb_exact < ref_at * 1e-12):
                kind, at = "fb", fb_at
            else:
                kind, at = "ref", ref_at
            if rises and rises[0] <= at:
                kind, at = "fb_rise", rises[0]
            if fb_fall is not None and fb_fall <= at:
                kind, at = "fb_fall", fb_fall
            now = int(get_sim_time("ps")) - self.origin
            if at > now:
                await Timer(at - now, "ps")
            elif read_only:
                await Timer(1, "ps")
            read_only = False

            if kind == "fb":
                self.plant.fb_edge(self.known("p"))
                rises.append(at + self.fb_skew)
            elif kind == "fb_rise":
                rises.pop(0)
                self.dut.fb.value = 1
                fb_fall = at + FB_HIGH
            elif kind == "fb_fall":
                self.dut.fb.value = 0
                fb_fall = None
            elif self.ref_stop is not None and self.ref_stop[0] <= at < self.ref_stop[1]:
                edge += 1
            elif edge % 2 == 0:
                self.plant.ref_edge(edge // 2 * REF_PERIOD * 1e-12)
                self.dut.ref_clk.value = 1
                edge += 1
                await ReadOnly()
                read_only = True
                self.cycle += 1
                self.sample()
            else:
                self.dut.ref_clk.value = 0
                edge += 1
                if await self.port(at):
                    read_only = True

    def known(self, name):
        """An output's value; an unknown one is a failure and leaves the last known value."""
        value = self.handles[name].value
        if not value.is_resolvable:
            if name not in self.unknown:
                self.fail(f"output {name} is {value} at {self.now_us:.3f} us")
            self.unknown.add(name)
            return self.outputs.get(name)
        self.outputs[name] = int(value)
        return self.outputs[name]

    def sample(self):
        for name in OUTPUTS:
            self.known(name)
        self.plant.drive(**{name: self.outputs.get(name) for name in TO_PLANT})

        # read_data holds STATUS unless the port is busy this cycle
        if not self.restore_address and self.strobe is None:
            self.status = self.outputs.get("read_data")
            if self.status is not None:
                state = (self.status >> 4) & 7
                if not self.states or self.states[-1][1] != state:
                    self.states.append((self.now_us, state))
        locked = self.outputs.get("locked")
        if not self.lock_changes or self.lock_changes[-1][1] != locked:
            self.lock_changes.append((self.now_us, locked))
        if self.samples is not None:
            self.samples.append((self.plant.time, self.plant.cycles, self.plant.frequency()))
        for wait in list(self.waits):
            condition, deadline, answer = wait
            if condition(self):
                answer.set(True)
                self.waits.remove(wait)
            elif self.cycle >= deadline:
                answer.set(False)
                self.waits.remove(wait)

    async def port(self, at):
        """Falling-edge work: close a write strobe, then carry out one queued request."""
        dut = self.dut
        if self.strobe is not None:
            dut.write.value = 0
            dut.address.value = STATUS
            self.strobe.set()
            self.strobe = None
        if self.restore_address:
            dut.address.value = STATUS
            self.restore_address = False
        if not self.requests:
            return False
        kind, *arguments, answer = self.requests.pop(0)
        if kind == "write":
            address, data = arguments
            dut.write.value = 1
            dut.address.value = address
            dut.write_data.value = data
            self.strobe = answer
            return False
        if kind == "read":
            dut.address.value = arguments[0]
            await ReadOnly()
            answer.set(self.known("read_data"))
            self.restore_address = True
            return True
        # reset: the plant runs on to this edge with the outputs as they were
        level, = arguments
        self.plant.advance(at * 1e-12)
        dut.rst_n.value = level
        await ReadOnly()
        if level:
            self.released_at = self.now_us
        self.sample()
        answer.set()
        return True

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            decision = self.plant.decide()
            await Timer(round(COMPARATOR_DELAY * 1e12), "ps")
            self.dut.cmp_out.value = int(decision)

    # what the cases call

    async def request(self, *request):
        answer = Answer()
        self.requests.append((*request, answer))
        return await answer.wait()

    async def write(self, address, data):
        await self.request("write", address, data)

    async def read(self, address):
        return await self.request("read", address)

    async def reset(self, level):
        await self.request("reset", level)

    async def until(self, condition, limit_us):
        """Wait until CONDITION(harness) holds at a rising edge; False if LIMIT_US passes first."""
        answer = Answer()
        self.waits.append((condition, self.cycle + round(limit_us * 100), answer))
        return await answer.wait()

    async def cycles(self, count):
        await self.until(lambda harness: False, count / 100)

    def state(self):
        return None if self.status is None else (self.status >> 4) & 7

    def locked_since(self, time_us):
        """Whether locked held from time_us on."""
        value = None
        for at, locked in self.lock_changes:
            if at <= time_us:
                value = locked
            elif not locked:
                return False
        return bool(value)

    async def measure_frequency(self, count=MEASURE_CYCLES):
        self.samples = []
        await self.cycles(count)
        samples, self.samples = self.samples, None
        times, counted, _ = zip(*samples)
        return fit_frequency(times, counted)


async def power_up(dut, case_index, writes=(), fb_skew=0, **knobs):
    """A new plant, reset held for 5 cycles and released, then the given register writes."""
    plant = Plant(Case.load(CASE_FILE), seed=cocotb.RANDOM_SEED + case_index, **knobs)
    harness = Harness(dut, plant, fb_skew)
    harness.start()
    await harness.cycles(5)
    await harness.reset(1)
    # the release reaches the registers through two flops
    await harness.cycles(3)
    for address, data in writes:
        await harness.write(address, data)
    return harness


async def lock(harness, label=None, within=None):
    """Wait for locked and return the lock time from the release of reset in us, a failure if over WITHIN."""
    if not await harness.until(lambda h: h.outputs.get("locked") == 1, LOCK_LIMIT_US):
        harness.fail(f"not locked {LOCK_LIMIT_US} us after reset, states {harness.states}")
        return None
    lock_time = harness.now_us - harness.released_at
    if label:
        figure(f"lock_time_{label}_us", lock_time)
    if within is not None and lock_time > within:
        harness.fail(f"locked {lock_time:.2f} us after reset, over {within} us, states {harness.states}")
    return lock_time


async def check_frequency(harness, word, what):
    frequency = await harness.measure_frequency()
    error_ppm = (frequency / (ratio(word) * FREF) - 1) * 1e6
    harness.dut._log.info(f"{what}: {frequency / 1e9:.6f} GHz, {error_ppm:+.2f} ppm from the word")
    if abs(error_ppm) > LOCK_PPM:
        harness.fail(f"{what}: output at {frequency / 1e9:.6f} GHz is {error_ppm:+.1f} ppm off "
                     f"{ratio(word) * FREF / 1e9:.6f} GHz")


def check_locked_outputs(harness, what):
    outputs = harness.outputs
    if not (outputs.get("locked") == 1 and outputs.get("out_en") == 1 and harness.state() == LOCKED
            and harness.status & LOCKED_BIT):
        harness.fail(f"{what}: locked {outputs.get('locked')}, out_en {outputs.get('out_en')}, "
                     f"STATUS {harness.status}")


def finish(harness):
    assert not harness.failures, "; ".join(harness.failures)


# power-up to lock

async def lock_at(dut, word, label, index):
    # The reset spread is 0.5 % of 28.0, so we make it shallow enough for the word before the word.
    step = min(STEP_RESET, word // (200 * HALF_RESET))
    harness = await power_up(dut, index, writes=[(STEP, step), (WORD, word)])
    if await harness.read(WORD) != word or harness.status & REFUSED_BIT:
        harness.fail(f"word {ratio(word):.4f} with step {step} refused")
    if await lock(harness, label, LOCK_TIME_US) is not None:
        check_locked_outputs(harness, f"word {ratio(word):.4f}")
        start = harness.now_us
        await check_frequency(harness, word, f"word {ratio(word):.4f}")
        if not harness.locked_since(start):
            harness.fail(f"word {ratio(word):.4f}: lock lost while the frequency was measured")
    finish(harness)


@cocotb.test()
async def lock_at_27_3(dut):
    await lock_at(dut, WORD_MIN, "27_3", 1)


@cocotb.test()
async def lock_at_28_0(dut):
    await lock_at(dut, WORD_28, "28_0", 2)


@cocotb.test()
async def lock_at_28_7(dut):
    await lock_at(dut, WORD_MAX, "28_7", 3)


# band edges

def band_edge_word(case):
    """The word whose search target, the centre of the reserved 0.5 % down-spread, lies half-way between
    the two bands whose middle at vmid is nearest 28.0, and those bands."""
    vmid = case.vdd / 2
    at_vmid = {band: float(tuning(vmid)) for band, tuning in case.tunings.items()}
    pairs = [(band, band + 1) for band in sorted(at_vmid) if band + 1 in at_vmid]
    slow, fast = min(pairs, key=lambda pair: abs((at_vmid[pair[0]] + at_vmid[pair[1]]) / 2 - 28.0 * FREF))
    middle = (at_vmid[slow] + at_vmid[fast]) / 2
    return round(middle / FREF / (1 - 1 / 400) * 2 ** 24), (slow, fast)


async def lock_at_band_edge(dut, index, extra_delay):
    """Power-up to lock at a band edge. The extra divider delay of 0 or half a reference period puts
    fb's edges in either phase against the search's count windows."""
    word, bands = band_edge_word(Case.load(CASE_FILE))
    step = min(STEP_RESET, word // (200 * HALF_RESET))
    harness = await power_up(dut, index, writes=[(STEP, step), (WORD, word)], extra_delay=extra_delay)
    what = f"word {ratio(word):.5f} at the edge of bands {bands[0]} and {bands[1]}, fb {extra_delay * 1e9:.0f} ns late"
    if await lock(harness, within=LOCK_TIME_US) is not None:
        check_locked_outputs(harness, what)
        band = (await harness.read(CALIBRATION) >> 8) & 15
        harness.dut._log.info(f"{what}: band {band}")
        if band not in bands:
            harness.fail(f"{what}: band {band}")
        start = harness.now_us
        await check_frequency(harness, word, what)
        if not harness.locked_since(start):
            harness.fail(f"{what}: lock lost while the frequency was measured")
    finish(harness)


@cocotb.test()
async def lock_at_band_edge_in_phase(dut):
    await lock_at_band_edge(dut, 16, 0.0)


@cocotb.test()
async def lock_at_band_edge_half_period_late(dut):
    await lock_at_band_edge(dut, 17, HALF_PERIOD * 1e-12)


# worst power-up path

# codes from the nominal one to the balance, half a code short of the trim's 16 steps
WORST_TRIM_CODES = 15.5


def edge_of_trim_range(case):
    """Up source mismatch (A) that puts the balance WORST_TRIM_CODES below the nominal code at vmid."""
    plant = Plant(case)
    code_charge = case.up * case.trim_step * ON_TIME
    return (WORST_TRIM_CODES * code_charge - plant.zero_charge(plant.vmid)) / ON_TIME


def even_pair_word(case):
    """The word whose search target lies half-way between an even code and the next, nearest 28.0, the code,
    and the band step there as a share of the frequency."""
    vmid = case.vdd / 2
    at_vmid = {band: float(tuning(vmid)) for band, tuning in case.tunings.items()}
    code = min(range(0, 15, 2), key=lambda band: abs((at_vmid[band] + at_vmid[band + 1]) / 2 - 28.0 * FREF))
    middle = (at_vmid[code] + at_vmid[code + 1]) / 2
    return round(middle / FREF / (1 - 1 / 400) * 2 ** 24), code, (at_vmid[code] - at_vmid[code + 1]) / middle


async def drift_after_last_trial(harness, code, share, counted):
    """Once the search has moved to CODE after its last trial, every band's frequency moves by SHARE of it
    (a slowing where positive). The codes that the search counts, from its first trial on, go into COUNTED;
    the band that it keeps at the end is not one of them."""
    if not await harness.until(lambda h: h.state() == SEARCH, 10):
        return
    band = harness.outputs.get("band")
    held = [(band, harness.cycle)]
    while harness.state() == SEARCH:
        await harness.cycles(1)
        if harness.outputs.get("band") != band:
            band = harness.outputs.get("band")
            held.append((band, harness.cycle))
            if len(held) == 5:
                if band != code:
                    harness.fail(f"the search tried band {band} after its last trial, not {code}")
                    return
                harness.plant.rescale(1 - share)
    # a count holds its code for a settling time and at least a short window
    for (band, since), (_, until) in zip(held, held[1:] + [(None, harness.cycle)]):
        if until - since > 128:
            counted.append(band)


async def lock_worst_path(dut, index, extra_delay, drift=0.0):
    """Power-up to lock with the balance near the end of the trim's range and a target half-way between two
    bands, so the search takes its neighbour's long count. With a drift the target lies half-way between an
    even code and the next, and every band moves by that share of a step while the search counts the even
    code after its last trial. The search and trim times are printed beside.

    Where the last trial was the code above and read slow, a slowing of 0.7 steps makes the even code read
    slow, so the search counts the code below over the half window and keeps the even code; a speeding up
    of 0.7 steps leaves it fast, and the search keeps the last trial's code, 0.2 steps fast after the drift,
    with no further count. Where the last trial was the code below and read fast, as the fast corner's
    short trial of the even code reads it slow, the even code is its neighbour: slowed it reads within a
    count and is kept, and sped up it reads fast, so the search counts the code above over the half window
    and keeps that one."""
    case = Case.load(CASE_FILE)
    if drift:
        word, code, band_step = even_pair_word(case)
    else:
        word, _ = band_edge_word(case)
    step = min(STEP_RESET, word // (200 * HALF_RESET))
    harness = await power_up(dut, index, writes=[(STEP, step), (WORD, word)], extra_delay=extra_delay,
                             mismatch=edge_of_trim_range(case))
    counted = []
    if drift:
        cocotb.start_soon(drift_after_last_trial(harness, code, drift * band_step, counted))
    if not drift:
        tag = f"worst_{round(extra_delay * 1e9)}ns"
    else:
        tag = "worst_drift" if drift > 0 else "worst_speed_up"
    if await lock(harness, tag, LOCK_TIME_US) is not None:
        check_locked_outputs(harness, tag)
        spans = {}
        for (start, state), (end, _) in zip(harness.states, harness.states[1:]):
            spans[state] = spans.get(state, 0.0) + end - start
        figure(f"search_{tag}_us", spans.get(SEARCH, 0.0))
        figure(f"trim_{tag}_us", spans.get(TRIM, 0.0))
        calibration = await harness.read(CALIBRATION)
        figure(f"trim_code_{tag}", calibration & 31)
        if drift:
            kept = (calibration >> 8) & 15
            last_trial, after = counted[3:4], counted[5:]
            if last_trial == [code + 1]:
                want = (code, [code - 1]) if drift > 0 else (code + 1, [])
            else:
                want = (code, []) if drift > 0 else (code + 1, [code + 1])
            harness.dut._log.info(f"{tag}: codes {counted} counted, band {kept} kept")
            if last_trial not in ([code - 1], [code + 1]) or (kept, after) != want:
                harness.fail(f"{tag}: codes {counted} counted and band {kept} kept; after a last trial of "
                             f"{last_trial} and band {code}, expected band {want[0]} after {want[1]}")
        start = harness.now_us
        await check_frequency(harness, word, tag)
        if not harness.locked_since(start):
            harness.fail(f"{tag}: lock lost while the frequency was measured")
    finish(harness)


@cocotb.test()
async def lock_worst_path_in_phase(dut):
    await lock_worst_path(dut, 18, 0.0)


@cocotb.test()
async def lock_worst_path_half_period_late(dut):
    await lock_worst_path(dut, 19, HALF_PERIOD * 1e-12)


@cocotb.test()
async def lock_worst_path_drift_in_search(dut):
    await lock_worst_path(dut, 34, 0.0, drift=0.7)


@cocotb.test()
async def lock_worst_path_speed_up_in_search(dut):
    await lock_worst_path(dut, 35, 0.0, drift=-0.7)


# failures of the analog side

@cocotb.test()
async def trim_cannot_change_sign(dut):
    # 10 uA more up current than 16 codes can take off, so the drift never changes sign
    harness = await power_up(dut, 4, mismatch=10e-6)
    failed = await harness.until(lambda h: h.state() == FAILED, 40)
    if not failed:
        harness.fail(f"trim with a fixed mismatch did not fail, states {harness.states}")
    else:
        status = harness.status
        if not status & TRIM_FAIL_BIT or status & BAND_FAIL_BIT:
            harness.fail(f"STATUS {status:#x} after the trim failed")
        await harness.cycles(2000)
        if harness.state() != FAILED:
            harness.fail(f"left FAILED after a trim failure, states {harness.states}")
    if any(locked for _, locked in harness.lock_changes):
        harness.fail("reported locked with a trim that failed")
    finish(harness)


@cocotb.test()
async def band_out_of_reach(dut):
    # every band 10 % slow, so none reaches 2.8 GHz at vmid
    harness = await power_up(dut, 5, tuning_scale=0.9)
    failed = await harness.until(lambda h: h.state() == FAILED, 80)
    if not failed:
        harness.fail(f"search for a band out of reach did not fail, states {harness.states}")
    else:
        status = harness.status
        if not status & BAND_FAIL_BIT or status & TRIM_FAIL_BIT:
            harness.fail(f"STATUS {status:#x} after the search failed")
        await harness.cycles(2000)
        if harness.state() != FAILED:
            harness.fail(f"left FAILED after a search failure, states {harness.states}")
    if any(locked for _, locked in harness.lock_changes):
        harness.fail("reported locked with no band in reach")
    finish(harness)


# changes while locked

@cocotb.test()
async def word_outside_band_while_locked(dut):
    harness = await power_up(dut, 6)
    if await lock(harness) is not None:
        first_band = (await harness.read(CALIBRATION) >> 8) & 15
        seen = len(harness.states)
        written = harness.now_us
        await harness.write(WORD, WORD_MAX)
        searched = await harness.until(lambda h: h.state() == SEARCH, 1)
        if not searched:
            harness.fail(f"no new search after the word write, states {harness.states}")
        if await harness.until(lambda h: h.outputs.get("locked") == 1, LOCK_LIMIT_US):
            figure("relock_time_us", harness.now_us - written)
            band = (await harness.read(CALIBRATION) >> 8) & 15
            if band == first_band:
                harness.fail(f"still band {band} after a word 0.7 away")
            if not any(state == TRIM for at, state in harness.states[seen:]):
                harness.fail("no trim at the new word's lock point")
            await check_frequency(harness, WORD_MAX, "new word 28.7")
        else:
            harness.fail(f"no lock again after the word write, states {harness.states}")
    finish(harness)


@cocotb.test()
async def pinned_control_while_locked(dut):
    harness = await power_up(dut, 7)
    if await lock(harness) is not None:
        await harness.cycles(300)
        pinned_at = harness.now_us
        # 50 mV above the lock point is some 10 MHz, a slip of two counts in about 6 us
        harness.plant.pin(harness.plant.control_voltage() + 0.05)
        if await harness.until(lambda h: h.outputs.get("locked") == 0, 20):
            await harness.cycles(2)
            harness.dut._log.info(f"loss reported {harness.now_us - pinned_at:.2f} us after the pin")
            if harness.state() == LOCKED or harness.status & LOCKED_BIT:
                harness.fail(f"STATUS {harness.status:#x} after the loss")
            if harness.outputs.get("out_en"):
                harness.fail("output left enabled after the loss")
        else:
            harness.fail("no loss of lock with vctrl pinned 50 mV off")
    finish(harness)


# spread

def written_by(case):
    seed = os.environ.get("COCOTB_RANDOM_SEED", f"unset, case seed {cocotb.RANDOM_SEED}")
    return f"# written by the cocotb case {case} with COCOTB_RANDOM_SEED={seed}"


def write_profile(name, samples, case):
    """The oscillator frequency at each edge that spread_figures reads, into the run's folder."""
    times, frequencies = [time for time, _, _ in samples], [frequency for _, _, frequency in samples]
    lines = [written_by(case), "time_us,frequency_ghz"]
    lines += [f"{time * 1e6:.6f},{frequency / 1e9:.9f}" for time, frequency in zip(times, frequencies)]
    Path(name).write_text("\n".join(lines) + "\n")


def write_spectrum(name, samples, case):
    """The output's spectrum in 1 MHz about its mean frequency (output_spectrum), within 30 MHz of it,
    into the run's folder."""
    offsets, powers = output_spectrum(samples)
    lines = [written_by(case) + ": power in a 1 MHz resolution bandwidth against the whole output power",
             "offset_mhz,power_db"]
    lines += [f"{offset / 1e6:.4f},{10 * math.log10(max(power, 1e-30)):.3f}"
              for offset, power in zip(offsets, powers) if abs(offset) <= 30e6]
    Path(name).write_text("\n".join(lines) + "\n")


@cocotb.test()
async def spread_on_deviation_and_rate(dut):
    harness = await power_up(dut, 8)
    if await lock(harness) is not None:
        enabled = harness.now_us
        await harness.write(CONTROL, SPREAD_EN | DITHER_EN)
        await harness.cycles(10)
        if not harness.locked_since(enabled):
            harness.dut._log.warning("lock dropped when the spread was enabled")
        if await harness.until(lambda h: h.outputs.get("locked") == 1, LOCK_LIMIT_US):
            harness.samples = []
            await harness.cycles(7500)
            samples, harness.samples = harness.samples, None
            write_profile("spread_profile.csv", samples, "spread_on_deviation_and_rate")
            write_spectrum("spread_spectrum_on.csv", samples, "spread_on_deviation_and_rate")
            deviation, rate = spread_figures(samples)
            figure("spread_deviation_mhz", deviation / 1e6)
            figure("spread_rate_khz", rate / 1e3)
            figure("peak_reduction_db", peak_reduction_db(samples))
            if not DEVIATION_MHZ[0] <= deviation / 1e6 <= DEVIATION_MHZ[1]:
                harness.fail(f"spread deviation {deviation / 1e6:.3f} MHz")
            if not RATE_KHZ[0] <= rate / 1e3 <= RATE_KHZ[1]:
                harness.fail(f"spread rate {rate / 1e3:.3f} kHz")
        else:
            harness.fail(f"no lock with the spread on, states {harness.states}")
    finish(harness)


@cocotb.test()
async def spread_off_at_zero_point(dut):
    # the spread is enabled during the bias wait, so the loop locks with it running
    harness = await power_up(dut, 9, writes=[(CONTROL, SPREAD_EN | DITHER_EN)])
    if await lock(harness) is not None:
        top = ratio(WORD_28) * FREF
        depth = STEP_RESET * HALF_RESET / 2 ** 24 * FREF
        # off somewhere past the bottom of a period
        if not await harness.until(lambda h: h.plant.frequency() < top - 0.9 * depth, 40):
            harness.fail("the spread did not reach its bottom")
        await harness.cycles(200)
        written = harness.now_us
        harness.samples = []
        await harness.write(CONTROL, DITHER_EN)
        # rest of the period, at most 2 * half fb cycles, then two periods with no spread
        await harness.cycles(2 * HALF_RESET + 2 * 2 * HALF_RESET)
        samples, harness.samples = harness.samples, None
        if not harness.locked_since(written):
            harness.fail("lock dropped when the spread was turned off")

        # The offset falls by one step a cycle, so the zero point is due the offset over the step
        # cycles after the write. We allow 1.5 us for the loop's lag and the 5 % threshold.
        frequencies = [frequency for _, _, frequency in samples]
        due = max(top - frequencies[0], 0.0) / depth * HALF_RESET
        low = [k for k, frequency in enumerate(frequencies) if frequency < top - 0.05 * depth]
        end = low[-1] + 1 if low else 0
        harness.dut._log.info(f"spread ended {end / 100:.2f} us after the write, its zero point due at "
                              f"{due / 100:.2f} us")
        if abs(end - due) > 150:
            harness.fail(f"the spread ended {end / 100:.1f} us after it was turned off, "
                         f"its zero point was due at {due / 100:.1f} us")
        tail = samples[-2 * HALF_RESET:]
        write_spectrum("spread_spectrum_off.csv", tail, "spread_off_at_zero_point")
        times, counted, _ = zip(*tail)
        error_ppm = (fit_frequency(times, counted) / top - 1) * 1e6
        harness.dut._log.info(f"after the spread stopped: {error_ppm:+.2f} ppm from the word")
        if abs(error_ppm) > LOCK_PPM:
            harness.fail(f"{error_ppm:+.1f} ppm off the word after the spread stopped")
    finish(harness)


# refused configurations

@cocotb.test()
async def deeper_spread_refused(dut):
    harness = await power_up(dut, 10, writes=[(CONTROL, SPREAD_EN | DITHER_EN)])
    if await lock(harness) is not None:
        written = harness.now_us
        await harness.write(STEP, STEP_RESET + 1)           # 0.5 % of 28.0 is 1480.01 steps of 1587
        await harness.cycles(3)
        step = await harness.read(STEP)
        if step != STEP_RESET or not harness.status & REFUSED_BIT:
            harness.fail(f"step {step} and STATUS {harness.status:#x} after a step too deep")
        await harness.cycles(1000)
        if not harness.locked_since(written):
            harness.fail(f"a refused write disturbed the lock, states {harness.states}")
    finish(harness)


@cocotb.test()
async def word_spread_leaving_range_refused(dut):
    # With half at 1480 the depth is 0.1306, less than 0.5 % of 27.4, so a word of 27.4 is refused
    # only because its spread would reach 27.27.
    harness = await power_up(dut, 11, writes=[(HALF, 1480), (CONTROL, SPREAD_EN | DITHER_EN)])
    if await lock(harness) is not None:
        written = harness.now_us
        await harness.write(WORD, round(27.4 * 2 ** 24))
        await harness.cycles(3)
        word = await harness.read(WORD)
        if word != WORD_28 or not harness.status & REFUSED_BIT:
            harness.fail(f"word {word:#x} and STATUS {harness.status:#x} after a word whose spread leaves the range")
        await harness.cycles(1000)
        if not harness.locked_since(written):
            harness.fail(f"a refused write disturbed the lock, states {harness.states}")
    finish(harness)


# reset

async def reset_now(harness, where):
    await harness.reset(0)
    await harness.cycles(3)
    for name, level in RESET_LEVELS.items():
        if harness.outputs.get(name) != level:
            harness.fail(f"reset in {where}: {name} is {harness.outputs.get(name)}, not {level}")
    await harness.reset(1)
    await harness.cycles(3)
    if harness.state() != BIAS:
        harness.fail(f"reset in {where}: state {harness.state()} after the release, not BIAS")


@cocotb.test()
async def reset_in_every_state(dut):
    harness = await power_up(dut, 12)
    for state, name, into in [(BIAS, "BIAS", 100), (TRIM, "TRIM", 20), (SEARCH, "SEARCH", 600),
                              (ACQUIRE, "ACQUIRE", 50), (LOCKED, "LOCKED", 100)]:
        if not await harness.until(lambda h, state=state: h.state() == state, LOCK_LIMIT_US):
            harness.fail(f"{name} not reached, states {harness.states}")
            break
        await harness.cycles(into)
        if harness.state() != state:
            harness.fail(f"{name} left within {into} cycles, before the reset, states {harness.states}")
        await reset_now(harness, name)

    # FAILED by a trim that cannot balance, then the whole sequence again
    harness.plant.mismatch = 10e-6
    if await harness.until(lambda h: h.state() == FAILED, 40):
        harness.plant.mismatch = 0.0
        await reset_now(harness, "FAILED")
        if await lock(harness) is not None:
            await check_frequency(harness, WORD_28, "after the resets")
    else:
        harness.fail(f"FAILED not reached, states {harness.states}")
    if harness.unknown:
        harness.fail(f"outputs unknown at some time: {sorted(harness.unknown)}")
    finish(harness)


# cases of the sequence's faults and overrides

def override_control(band, trim=16):
    return DITHER_EN | OVERRIDE_EN | band << 4 | trim << 8


def middle_band(case):
    """The band whose frequency at vmid lies nearest 2.8 GHz."""
    vmid = case.vdd / 2
    return min(case.tunings, key=lambda band: abs(float(case.tunings[band](vmid)) - 28.0 * FREF))


def word_at(case, band, voltage):
    """The word whose output the band gives at VOLTAGE."""
    return round(float(case.tunings[band](voltage)) / FREF * 2 ** 24)


def lock_losses(harness):
    return sum(1 for (_, before), (_, after) in zip(harness.lock_changes, harness.lock_changes[1:])
               if before and not after)


def states_after(harness, seen):
    return [state for _, state in harness.states[seen:]]


@cocotb.test()
async def reference_stopped_in_lock(dut):
    harness = await power_up(dut, 20)
    if await lock(harness) is not None:
        await harness.cycles(300)
        seen = len(harness.states)
        start = (harness.cycle + 1) * REF_PERIOD
        harness.ref_stop = (start, start + 200 * REF_PERIOD)
        await Timer(50 * REF_PERIOD, "ps")
        if dut.locked.value != 0 or dut.out_en.value != 0:
            harness.fail(f"locked {dut.locked.value} and out_en {dut.out_en.value} 0.5 us into a stopped reference")
        await Timer(200 * REF_PERIOD, "ps")
        back = harness.now_us
        if await harness.until(lambda h: h.outputs.get("locked") == 1, LOCK_LIMIT_US):
            figure("relock_after_stop_us", harness.now_us - back)
            after = states_after(harness, seen)
            if SEARCH not in after or TRIM in after or FAILED in after:
                harness.fail(f"states {after} after the reference came back, not a search with the trim kept")
            await check_frequency(harness, WORD_28, "after the reference came back")
        else:
            harness.fail(f"no lock after the reference came back, states {harness.states}")
    finish(harness)


async def hold_at_integer_word(dut, index, skew):
    """Lock at 28.0 held for 1 ms with the logic's fb edges SKEW ps after the detector's."""
    harness = await power_up(dut, index, fb_skew=skew)
    if await lock(harness) is not None:
        start = harness.now_us
        await harness.cycles(100_000)
        if not harness.locked_since(start) or harness.state() != LOCKED or harness.outputs.get("out_en") != 1:
            harness.fail(f"fb {skew / 1000:+.1f} ns from ref: lock lost within 1 ms, states {harness.states}")
    finish(harness)


@cocotb.test()
async def hold_1ms_fb_with_ref(dut):
    await hold_at_integer_word(dut, 21, 0)


@cocotb.test()
async def hold_1ms_fb_0_2ns_late(dut):
    await hold_at_integer_word(dut, 22, 200)


@cocotb.test()
async def hold_1ms_fb_0_2ns_early(dut):
    # one reference period less 0.2 ns puts the logic's edge 0.2 ns before the next reference edge
    await hold_at_integer_word(dut, 23, REF_PERIOD - 200)


@cocotb.test()
async def hold_1ms_fb_5ns_late(dut):
    await hold_at_integer_word(dut, 24, 5000)


@cocotb.test()
async def override_band_0_fails(dut):
    harness = await power_up(dut, 25, writes=[(CONTROL, override_control(0))])
    if not await harness.until(lambda h: h.state() == FAILED, 60):
        harness.fail(f"band 0 at 28.0 did not fail, states {harness.states}")
    else:
        status = harness.status
        if not status & LOCK_FAIL_BIT or status & (TRIM_FAIL_BIT | BAND_FAIL_BIT | WAITING_BIT):
            harness.fail(f"STATUS {status:#x} after band 0 failed")
        # Where band 0 reaches 2.8 GHz only below the window, the loop locks there and the watch
        # rejects it three times; elsewhere the acquire times out.
        losses = lock_losses(harness)
        if any(locked for _, locked in harness.lock_changes):
            figure("band_0_losses", losses)
            if losses != 3:
                harness.fail(f"{losses} losses in band 0 before FAILED")
        else:
            figure("acquire_time_out_us", harness.now_us - harness.released_at)
        await harness.cycles(2000)
        if harness.state() != FAILED:
            harness.fail(f"left FAILED with nothing written, states {harness.states}")
        # clearing the override is a new word, which leaves FAILED and clears lock_fail
        await harness.write(CONTROL, DITHER_EN)
        if await lock(harness) is not None:
            if harness.status & LOCK_FAIL_BIT:
                harness.fail(f"STATUS {harness.status:#x} in lock after the override was cleared")
        else:
            harness.fail(f"no lock after the override was cleared, states {harness.states}")
    finish(harness)


async def lock_point_at(dut, index, side, beyond):
    """Lock under override with the lock point 10 mV beyond (or inside) the low or high window tap."""
    case = Case.load(CASE_FILE)
    band = middle_band(case)
    plant_taps = Plant(case)
    tap = plant_taps.vhigh if side == "high" else plant_taps.vlow
    outward = 1 if side == "high" else -1
    voltage = tap + outward * (0.010 if beyond else -0.010)
    word = word_at(case, band, voltage)
    what = f"lock point {voltage:.4f} V in band {band}, tap {tap:.4f} V"
    harness = await power_up(dut, index, writes=[(WORD, word), (CONTROL, override_control(band))])
    if await harness.read(WORD) != word:
        harness.fail(f"{what}: word {ratio(word):.5f} refused")
    if beyond:
        if await harness.until(lambda h: h.state() == FAILED, 400):
            losses = lock_losses(harness)
            figure(f"losses_beyond_{side}", losses)
            if losses != 3 or not harness.status & LOCK_FAIL_BIT:
                harness.fail(f"{what}: {losses} losses and STATUS {harness.status:#x} at FAILED")
        else:
            harness.fail(f"{what}: no FAILED after repeated losses, states {harness.states}")
    else:
        if await lock(harness) is not None:
            start = harness.now_us
            await harness.cycles(3000)
            if not harness.locked_since(start):
                harness.fail(f"{what}: lock lost 10 mV inside the tap")
            settled = harness.plant.control_voltage()
            harness.dut._log.info(f"{what}: vctrl {settled:.4f} V in lock")
    finish(harness)


@cocotb.test()
async def lock_point_beyond_high_tap(dut):
    await lock_point_at(dut, 26, "high", True)


@cocotb.test()
async def lock_point_beyond_low_tap(dut):
    await lock_point_at(dut, 27, "low", True)


@cocotb.test()
async def lock_point_inside_high_tap(dut):
    await lock_point_at(dut, 28, "high", False)


@cocotb.test()
async def override_cleared_in_lock(dut):
    case = Case.load(CASE_FILE)
    harness = await power_up(dut, 29, writes=[(CONTROL, override_control(middle_band(case)))])
    if await lock(harness) is not None:
        if TRIM in states_after(harness, 0) or SEARCH in states_after(harness, 0):
            harness.fail(f"a search or trim under override, states {harness.states}")
        seen = len(harness.states)
        await harness.write(CONTROL, DITHER_EN)
        if await harness.until(lambda h: h.outputs.get("locked") == 1 and h.state() == LOCKED, LOCK_LIMIT_US):
            after = states_after(harness, seen)
            if SEARCH not in after or TRIM not in after or after.index(SEARCH) > after.index(TRIM):
                harness.fail(f"states {after} after the override was cleared, not a search and then a trim")
            await check_frequency(harness, WORD_28, "after the override was cleared")
        else:
            harness.fail(f"no lock after the override was cleared, states {harness.states}")
    finish(harness)


@cocotb.test()
async def override_written_during_trim(dut):
    harness = await power_up(dut, 30)
    if not await harness.until(lambda h: h.state() == TRIM, LOCK_LIMIT_US):
        harness.fail(f"no trim, states {harness.states}")
    else:
        band = harness.outputs.get("band")
        await harness.cycles(20)
        await harness.write(CONTROL, override_control(band, 16))
        await harness.cycles(2)
        if not harness.status & WAITING_BIT or harness.state() != TRIM:
            harness.fail(f"STATUS {harness.status:#x} just after an override written during the trim")
        if await harness.read(CONTROL) & OVERRIDE_EN:
            harness.fail("the override took effect during the trim")
        await harness.until(lambda h: h.state() != TRIM, 20)
        # the waiting write applies on the clock after the status leaves TRIM
        await harness.cycles(3)
        if harness.state() != ACQUIRE or harness.status & (TRIM_FAIL_BIT | WAITING_BIT):
            harness.fail(f"state {harness.state()} and STATUS {harness.status:#x} after the trim")
        if await lock(harness) is not None:
            calibration = await harness.read(CALIBRATION)
            if (calibration >> 8) & 15 != band or calibration & 31 != 16:
                harness.fail(f"CALIBRATION {calibration:#x} in lock, not band {band} and code 16 of the override")
        else:
            harness.fail(f"no lock under the override written during the trim, states {harness.states}")
    finish(harness)


async def trim_near_edge(dut, index, side):
    """After the search the bands move, so the loop acquires and trims 20 mV inside a window tap."""
    case = Case.load(CASE_FILE)
    harness = await power_up(dut, index)
    tap = harness.plant.vhigh if side == "high" else harness.plant.vlow
    voltage = tap - 0.020 if side == "high" else tap + 0.020
    if not await harness.until(lambda h: h.state() == SEARCH, 10):
        harness.fail(f"no search, states {harness.states}")
    elif not await harness.until(lambda h: h.state() == ACQUIRE, 40):
        harness.fail(f"the search did not end, states {harness.states}")
    else:
        band = harness.outputs.get("band")
        harness.plant.rescale(28.0 * FREF / float(case.tunings[band](voltage)))
        if await lock(harness) is not None:
            where = harness.plant.control_voltage()
            code = (await harness.read(CALIBRATION)) & 31
            figure(f"trim_code_near_{side}_tap", code)
            harness.dut._log.info(f"trimmed to code {code} at {where:.4f} V, tap {tap:.4f} V")
            if TRIM not in states_after(harness, 0) or harness.status & TRIM_FAIL_BIT:
                harness.fail(f"no good trim near the {side} tap, STATUS {harness.status:#x}")
            if abs(where - voltage) > 0.010:
                harness.fail(f"locked at {where:.4f} V, not near {voltage:.4f} V")
            start = harness.now_us
            await check_frequency(harness, WORD_28, f"trimmed near the {side} tap")
            if not harness.locked_since(start):
                harness.fail(f"lock lost near the {side} tap")
    finish(harness)


@cocotb.test()
async def trim_near_low_tap(dut):
    await trim_near_edge(dut, 31, "low")


@cocotb.test()
async def trim_near_high_tap(dut):
    await trim_near_edge(dut, 32, "high")


@cocotb.test()
async def spread_enabled_in_lock(dut):
    harness = await power_up(dut, 33)
    if await lock(harness) is not None:
        enabled = harness.now_us
        await harness.write(CONTROL, SPREAD_EN | DITHER_EN)
        await harness.cycles(4 * 2 * HALF_RESET)
        if not harness.locked_since(enabled):
            harness.fail(f"lock dropped with the spread enabled in lock, states {harness.states}")
    finish(harness)
