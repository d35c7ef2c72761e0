#!/usr/bin/env python3
"""Static error bench: one pump trim at the lowest lock point, then the static phase error over the window."""

import os
import re
import resource
import subprocess
import sys
import threading
from contextlib import nullcontext
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import static_error_measure as sm  # noqa: E402
import trim_measure as tm  # noqa: E402
import measure  # noqa: E402
from measure import (_ERROR, MeasureError, _start_in, figure, placement, read_table,  # noqa: E402
                     run_slots, signoff_inputs)
from pfdcp import STDCELLS  # noqa: E402
from trim import CELLS, EDGE, FB_HIGH, GUARD, PERIOD, STEP  # noqa: E402

# Every run starts from the operating point of a held lock, so the edges start soon after it, and
# an integration's hold on vctrl ends before the first of them.
FIRST_EDGE = 5e-9
HOLD_RELEASE = 3e-9
LOGIC_DELAY = 0.5e-9
WINDOW_MARGIN = 0.35
POINT_NAMES = ("low", "mid", "high")

# trim, as in rtl/trim.sv
HOLD_CYCLES = 3
TRIM_CYCLES = 32
# the first step's guess; a code moved the drift of tcap by 3.54 mV at tt and 3.01 mV at slow
DRIFT_PER_CODE_GUESS = 3.3e-3
# comparator decisions before this many clocks into an integration are left out of the offset
SKIP_DECISIONS = 2

# Lock points: cycles 4 to 6 at zero phase error, then each gain offset held for two cycles,
# since the first cycle after a step of the phase does not show its whole charge. The detector's
# charge bends at zero, so the gain is taken over +-60 ps. From an operating point with vctrl
# held and the preset off, the net charge a cycle settled within three cycles and then moved by
# 1.5 % over the next 36 (tt, 0.35 V, code 15, a run of 48 cycles, schematic).
ZERO_CYCLES = range(3, 6)
GAIN_OFFSETS = (-60e-12, -20e-12, 20e-12, 60e-12)
GAIN_HOLD = 2

STATIC_CONTROLS = ("pump_en", "preset", "tap0", "tap1", "clock_enable",
                   *(f"trim{bit}" for bit in range(tm.CODE_BITS)))
SOURCES = ("ref", "fb", "clock_enable", "force", "trim_mode", "pump_en", "preset", "tap0", "tap1", "level",
           *(f"trim{bit}" for bit in range(tm.CODE_BITS)))
PROBES = ["v(ref)", "v(fb)", "v(clk)", "i(vhold)", "v(tcap)", "v(vctrl)", "v(cmp)"]
# solver tolerance of the lock points; the integrations run at the deck's 1e-3
LOCK_RELTOL = 1e-4
# the hold resistor while the filter alone holds vctrl, and while vctrl is held at the lock point
OPEN, HELD = 1e12, 1.0
# the most that the ammeter may carry once vctrl is released
RELEASED_CURRENT = 1e-9


def edge_times(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def clock_points(rises, vdd, high=PERIOD / 2):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    return points


def steady(value):
    return [(0.0, value), (1.0, value)]


def step_points(before, after, at):
    return [(0.0, before), (at, before), (at + EDGE, after)]


def stimulus(vdd, level, ref, fb=None, clocked=False, code=sm.NOMINAL_CODE, force=0, trim_mode_at=None, tap=0):
    """PWL points of every source for one run."""
    points = {
        "ref": clock_points(ref, vdd),
        "fb": clock_points(ref if fb is None else fb, vdd, FB_HIGH),
        "clock_enable": steady(vdd if clocked else 0.0),
        "force": steady(force * vdd),
        "trim_mode": steady(0.0) if trim_mode_at is None else step_points(0.0, vdd, trim_mode_at),
        "pump_en": steady(vdd),
        "preset": steady(0.0),
        "tap0": steady((tap & 1) * vdd),
        "tap1": steady((tap >> 1 & 1) * vdd),
        "level": steady(level),
    }
    for bit in range(tm.CODE_BITS):
        points[f"trim{bit}"] = steady((code >> bit & 1) * vdd)
    return points


def integration(vdd, level, code):
    """A trim step: HOLD_CYCLES on vctrl, then TRIM_CYCLES on tcap with equal detector inputs and the
    comparator clocked every cycle. Returns the waves, the clock edges and the run's end."""
    clock = edge_times(HOLD_CYCLES + TRIM_CYCLES + 2)
    rise = clock[HOLD_CYCLES] + LOGIC_DELAY
    return stimulus(vdd, level, clock, clocked=True, code=code, force=1, trim_mode_at=rise), clock, clock[-1] + GUARD


def lock_point(vdd, level, code):
    """The loop's inputs at zero phase error up to the last of ZERO_CYCLES, then the gain offsets."""
    offsets = np.concatenate((np.zeros(ZERO_CYCLES.stop), np.repeat(GAIN_OFFSETS, GAIN_HOLD)))
    ref = edge_times(len(offsets) + 1)
    fb = np.append(ref[:-1] + offsets, ref[-1])
    # the window watch's tap in lock; the comparator is not clocked, as between window checks
    source = stimulus(vdd, level, ref, fb=fb, code=code, tap=1)
    return source, ref[:-1], offsets, ref[-1] + GUARD


def pwl_vector(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]"


def logic_input(name):
    return [f"v{name} {name}_src 0 pwl(0 0 1 0)",
            f"r{name} {name}_src {name}_in 1k",
            f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_1"]


def static_input(name):
    return [f"v{name} {name}_src 0 pwl(0 0 1 0)",
            f"r{name} {name}_src {name} 1k"]


def testbench(header, netlist, vdd):
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    lines = [
        "* static error: pump trim at the lowest lock point and static phase error over the window",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".include \"{stdcells}\"",
        "* KLU, since Sparse spent about a sixth of each run factoring this matrix",
        ".options method=trap reltol=1e-3 klu",
        "",
        f"vsupply vdd 0 {vdd:.4f}",
        "vbias_en bias_en 0 {:.4f}".format(vdd),
        "",
        "* controls that switch within a run, each through 1 kOhm into a kit buffer",
        *logic_input("force"),
        *logic_input("trim_mode"),
        "",
        "* Controls that hold one level for a whole run come through 1 kOhm alone: a buffer on each",
        "* would add four transistors to those that every time step evaluates, and nothing of its own.",
    ]
    for name in STATIC_CONTROLS:
        lines += static_input(name)
    lines += [
        "",
        "* bias block, the divider's and output buffer's currents into their consumers' diodes (estimated)",
        "xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias",
        "xload_div ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u",
        "xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* reference and divider output through 100 Ohm into kit buffers, each also into a controller buffer",
        "vref ref_src 0 pwl(0 0 1 0)",
        "rref ref_src ref_in 100",
        "xbuf_ref ref ref_in vdd 0 sg13g2_buf_1",
        "xlogic_ref ref_logic ref vdd 0 sg13g2_buf_1",
        "vfb fb_src 0 pwl(0 0 1 0)",
        "rfb fb_src fb_in 100",
        "xbuf_fb fb fb_in vdd 0 sg13g2_buf_1",
        "xlogic_fb fb_logic fb vdd 0 sg13g2_buf_1",
        "",
        "* The comparator's clock is the reference gated as in the controller and buffered as in the core.",
        "* A clock from a source of its own, its edges at the reference's, drifted tcap by 12.7 mV over an",
        "* integration at slow and code 16, against 0.8 mV with a tolerance ten times tighter.",
        "xgate_clk clk_gated ref_logic clock_enable vdd 0 sg13g2_and2_1",
        "xbuf_clk clk clk_gated vdd 0 sg13g2_buf_1",
        "",
        "xpfd ref fb force ib_pfd up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode pump_en ib_pump vmid vctrl tcap vdd 0 pump",
        "xcomparator vctrl tcap vmid vlow vhigh tap0 tap1 clk ib_cmp cmp_out vdd 0 comparator",
        "xbuf_cmp cmp cmp_out vdd 0 sg13g2_buf_1",
        "",
        "* loop filter, its preset off as in a settled lock",
        "xfilter vctrl preset vmid vdd 0 filter",
        "",
        "* vctrl is held at the lock point by a source used as an ammeter, through the operating point",
        "* and while the static error is read. The preset stays off: its release would put about 100 fC",
        "* on C1, which R1 returns to vctrl with 1.16 us. With vctrl held, the operating point puts C1",
        "* at vctrl, as a lock does after its first microseconds.",
        "vlevel level 0 pwl(0 0 1 0)",
        f"rhold vctrl vctrl_held {HELD:.0e}",
        "vhold vctrl_held level 0",
        "",
        "* the oscillator's control input, the vco block held off with its varactor bias from vmid",
        "xvco tankp tankn vctrl logic0 logic0 logic0 logic0 vmid logic0 ib_vco vdd 0 vco",
        "xcoil tankp tankn vdd coil",
        "vlogic0 logic0_src 0 0",
        "rlogic0 logic0_src logic0 1k",
        "",
        "* routes between the blocks, estimated",
        "xw_up up 0 cparasitic c=3f",
        "xw_upb upb 0 cparasitic c=3f",
        "xw_dn dn 0 cparasitic c=3f",
        "xw_dnb dnb 0 cparasitic c=3f",
        "xw_ref ref 0 cparasitic c=8f",
        "xw_fb fb 0 cparasitic c=8f",
        "xw_tcap tcap 0 cparasitic c=10f",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        "xw_clk clk 0 cparasitic c=5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, so that every run keeps the sample's mismatch."""

    def __init__(self, deck, folder, name, timeout_s=3600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, preexec_fn=_start_in(placement()))
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
        self.timer = threading.Timer(timeout_s, self.process.kill)
        self.timer.start()
        try:
            self.command("echo started")
        except MeasureError:
            self.close()
            raise

    def command(self, text):
        """Send lines and return what ngspice printed for them; an error line raises."""
        self.count += 1
        mark = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise MeasureError(f"ngspice stopped (exit {self.process.wait()}); see {self.log.name}")
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        if match := _ERROR.search(output):
            raise MeasureError(f"{output[match.start():].strip().splitlines()[0]}; see {self.log.name}")
        return output

    def run(self, name, points, stop, release=None):
        """One transient from its own operating point with the sources' waves, written to NAME.txt.
        vctrl is held from the operating point on, until release where one is given."""
        self.command("\n".join(f"alter @v{source}[pwl] = {pwl_vector(points[source])}" for source in SOURCES))
        if release is None:
            transient = [f"tran {STEP:.3e} {stop:.6e}"]
        else:
            # The run pauses at release, and vctrl goes on from there on the filter alone. ngspice
            # reports the pause as a step without convergence, and resume goes on from it.
            transient = [f"stop when time > {release:.6e}", f"tran {STEP:.3e} {stop:.6e}",
                         f"alter rhold = {OPEN:.0e}", "delete all", "resume"]
        run = "\n".join([f"alter rhold = {HELD:.0e}", *transient, f"wrdata {name}.txt " + " ".join(PROBES),
                         "destroy all"])
        try:
            self.command(run)
        except MeasureError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Trapezoidal steps at a fast edge of the detector sometimes fail to converge, so that
            # run is made again with Gear steps.
            self.log.write(f"# {name}: solved again with Gear steps\n")
            self.command("delete all\ndestroy all\noption method=gear")
            self.command(run)
            self.command("option method=trap")
        self.log.write(f"# {name}: {self.processor_time():.1f} s of processor time so far\n")
        table = read_table(self.folder / f"{name}.txt")
        check_run(table, stop, release)
        return table

    def processor_time(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            pass
        finally:
            self.timer.cancel()
            if self.process.poll() is None:
                self.process.kill()
            self.log.close()


def check_run(table, stop, release=None):
    """A run must reach its end, and after a release the ammeter must carry nothing."""
    time, current = table.get("time"), table.get("i(vhold)")
    if time is None or current is None or len(time) != len(current) or not len(time):
        raise MeasureError("the run's table lacks its time or the ammeter's current")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    if release is not None:
        after = time > release + STEP
        if not after.any() or np.max(np.abs(current[after])) > RELEASED_CURRENT:
            raise MeasureError("vctrl was still held after its release")


def check_netlist(netlist):
    text = Path(netlist).read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise MeasureError(f"{netlist} lacks the cells {', '.join(missing)}")


def difference_at(table, when):
    return float(np.interp(when, table["time"], table["v(tcap)"]) - np.interp(when, table["time"], table["v(vctrl)"]))


def trim(session, vdd, level):
    """The trim's search at a lock point. Returns the code, whether the trim failed, each step's drift
    and decision, and the comparator's offset with its bounds from every decision on the way."""
    steps, differences, decisions = {}, [], []
    threshold = 0.0
    while True:
        code, failed = sm.next_trim_code(steps, threshold, DRIFT_PER_CODE_GUESS)
        if failed is not None:
            return code, failed, steps, sm.comparator_offset(differences, decisions)
        points, clock, stop = integration(vdd, level, code)
        table = session.run(f"integration_code{code:02d}", points, stop, release=HOLD_RELEASE)
        # the decision of each clock, from the held output just before the next one
        made = clock[HOLD_CYCLES + SKIP_DECISIONS:-1]
        differences += [difference_at(table, when) for when in made]
        decisions += [float(np.interp(when + PERIOD - GUARD, table["time"], table["v(cmp)"])) > vdd / 2
                      for when in made]
        # the decision the trim reads is made on the clock that ends TRIM_CYCLES on tcap
        steps[code] = (difference_at(table, made[-1]), decisions[-1])
        if not all(decisions) and any(decisions):
            threshold = sm.comparator_offset(differences, decisions)[0]


def lock_point_error(session, vdd, level, code, name):
    points, refs, offsets, stop = lock_point(vdd, level, code)
    table = session.run(name, points, stop)
    phases = tm.edge_phases(table["time"], table["v(ref)"], table["v(fb)"], vdd / 2, refs)
    if np.any(np.abs(phases - offsets) > 10e-12):
        raise MeasureError(f"{name}: fb edges at {phases * 1e12} ps against {offsets * 1e12} ps planned")
    gain_cycles = [ZERO_CYCLES.stop + GAIN_HOLD * (index + 1) - 1 for index in range(len(GAIN_OFFSETS))]
    return sm.lock_point_error(table["time"], table["i(vhold)"], refs, phases, ZERO_CYCLES, gain_cycles,
                               PERIOD, GUARD)


def main():
    header, netlist, folder = signoff_inputs()
    check_netlist(netlist)
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = (WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN)

    # one process for the whole sequence, so that every run keeps the sample's mismatch
    measure.NICENESS = measure.LONG_NICENESS
    slots = run_slots()
    with slots.slot(measure.NICENESS) if slots else nullcontext():
        session = Session(testbench(header, netlist, vdd), folder, "static_error")
        try:
            code, failed, steps, (offset, offset_low, offset_high) = trim(session, vdd, levels[0])
            # The lock points are read at the detector bench's tolerance: at slow, 0.35 V and code 16
            # the net charge at zero error read -0.05 fC a cycle at reltol 1e-3 but +0.26 fC at 1e-4,
            # where the detector bench reads +0.25 fC.
            session.command(f"option reltol={LOCK_RELTOL:.0e}")
            trimmed = [lock_point_error(session, vdd, level, code, f"trimmed_{name}")
                       for level, name in zip(levels, POINT_NAMES)]
            # A trim that keeps the nominal code has already made the untrimmed run at vmid.
            if code == sm.NOMINAL_CODE:
                untrimmed = trimmed[POINT_NAMES.index("mid")]
            else:
                untrimmed = lock_point_error(session, vdd, levels[1], sm.NOMINAL_CODE, "untrimmed_mid")
        finally:
            session.close()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    figure("static_error_ps", abs(sm.worst_magnitude([error for error, _, _, _ in trimmed])) * 1e12)
    # The row bounds the untrimmed error from above, so its statistic is taken over the magnitude:
    # with the signed figure a sample far below zero would pass by its sign. The signed one is
    # printed beside it.
    figure("untrimmed_error_ps", abs(untrimmed[0]) * 1e12)
    figure("untrimmed_error_signed_ps", untrimmed[0] * 1e12)
    figure("code", code)
    figure("trim_failed", int(failed))
    figure("integrations", len(steps))
    figure("comparator_offset_mv", offset * 1e3)
    # the highest difference decided below and the lowest decided above
    figure("comparator_below_mv", offset_low * 1e3)
    figure("comparator_above_mv", offset_high * 1e3)
    if len(steps) >= 2:
        figure("drift_per_code_mv", sm.drift_per_code({c: d for c, (d, _) in steps.items()}) * 1e3)
    for name, (error, charge, gain, crossing) in zip(POINT_NAMES, trimmed):
        figure(f"static_error_{name}_ps", error * 1e12)
        # where the line through the gain cycles alone crosses zero
        figure(f"line_crossing_{name}_ps", crossing * 1e12)
        figure(f"charge_{name}_fc", charge * 1e15)
        figure(f"gain_{name}_ua", gain * 1e6)
    charges = [charge for _, charge, _, _ in trimmed]
    figure("charge_change_fc", (max(charges) - min(charges)) * 1e15)
    figure("untrimmed_charge_mid_fc", untrimmed[1] * 1e15)
    figure("cpu_s", used.ru_utime + used.ru_stime)
    with open(Path(folder) / "integrations.csv", "w") as out:
        out.write("code,drift_mv,above\n")
        for step_code, (drift, above) in steps.items():
            out.write(f"{step_code},{drift * 1e3:.4f},{int(above)}\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
