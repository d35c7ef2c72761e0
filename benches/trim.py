#!/usr/bin/env python3
"""Trim bench: the trim logic in d_cosim on the transistor detector, pump and comparator, and the static phase error."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pfdcp_measure as pm  # noqa: E402
import trim_measure as tm  # noqa: E402
from measure import MeasureError, figure, read_table, run_ngspice, signoff_inputs  # noqa: E402
from pfdcp import STDCELLS, pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "rtl" / "trim_cosim.vvp"
CELLS = ("pfd", "pump", "filter", "vco", "bias", "comparator")

PERIOD = 10e-9
FIRST_EDGE = 20e-9
RESET_RELEASE = 10e-9
EDGE = 50e-12
FB_HIGH = 3.6e-9
STEP = 100e-12
GUARD = 0.5e-9
LEVEL_RAMP = 1e-9

# phase patterns, in reference cycles: one at the lowest lock point before the trim, which is made
# there, then one over the control window after it, which lies in local time beyond the longest
# trim and is shifted to its end
OFFSETS = np.array([-30, -10, 10, 30]) * 1e-12
FIRST_SETTLE_CYCLES = 3
SETTLE_CYCLES = 3
# A step of vctrl moves the varactors' gates, which settle through their 40 kOhm bias resistors
# and pass a current into the ammeter that decays with about 65 ns at tt.
STEP_SETTLE_CYCLES = 35
WINDOW_MARGIN = 0.35
LEVEL_NAMES = ("low", "mid", "high")

# trim logic, as in rtl/trim.sv
TRIM_CYCLES = 32
CYCLES_PER_STEP = 36
MOST_INTEGRATIONS = 17

TABLE = "trim.txt"
PROBES = ["v(ref)", "v(fb)", "i(vhold)", "v(tcap)", "v(trim_mode)", "v(force)", "v(done)", "v(fail)",
          "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)"]


def levels(vdd):
    return (WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN)


def before_pattern():
    """Per cycle: held level index, fb offset and whether the cycle is measured."""
    return [(0, 0.0, False)] * FIRST_SETTLE_CYCLES + [(0, offset, True) for offset in OFFSETS]


def after_pattern():
    cycles = []
    for level in range(len(LEVEL_NAMES)):
        settle = SETTLE_CYCLES if level == 0 else STEP_SETTLE_CYCLES
        cycles += [(level, 0.0, False)] * settle + [(level, offset, True) for offset in OFFSETS]
    return cycles


def start_time():
    return FIRST_EDGE + (len(before_pattern()) + 0.5) * PERIOD


def longest_trim_end():
    return start_time() + (MOST_INTEGRATIONS * CYCLES_PER_STEP + 4) * PERIOD


def after_first_edge():
    """Local time of the first edge of the pattern after the trim, a whole number of periods on."""
    return FIRST_EDGE + PERIOD * np.ceil((longest_trim_end() - FIRST_EDGE) / PERIOD + 1)


def longest_stop():
    return longest_trim_end() + (len(after_pattern()) + 2) * PERIOD


def shifted_pwl(points):
    """A behavioural source's PWL in ns of local time, which node shift moves in time. A B source
    extrapolates its PWL past the last point, so the last level is held for a second more."""
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    body = ", ".join(f"{t * 1e9:.6f}, {v:.6f}" for t, v in points)
    return f"v = pwl(time * 1e9 - v(shift), {body})"


def fb_points(vdd):
    points = [(0.0, 0.0)]
    for first, cycles in ((FIRST_EDGE, before_pattern()), (after_first_edge(), after_pattern())):
        for index, (_, offset, _) in enumerate(cycles):
            rise = first + index * PERIOD + offset
            points += [(rise, 0.0), (rise + EDGE, vdd), (rise + FB_HIGH, vdd), (rise + FB_HIGH + EDGE, 0.0)]
    return points


def level_points(vdd):
    """The lowest lock point but for the blocks of the pattern after the trim. Each level moves half a
    period into its block's first cycle, once that cycle's pulses are over, and the lowest lock point
    returns after the last."""
    values = levels(vdd)
    cycles = after_pattern()
    points = [(0.0, values[0])]
    for index in range(1, len(cycles) + 1):
        now = cycles[index][0] if index < len(cycles) else 0
        if now != cycles[index - 1][0]:
            change = after_first_edge() + (index + 0.5) * PERIOD
            points += [(change, values[cycles[index - 1][0]]), (change + LEVEL_RAMP, values[now])]
    return points


def logic_input(name, source, vdd):
    return [f"v{name} {name}_src 0 {source}",
            f"r{name} {name}_src {name}_in 1k",
            f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_1"]


OUTPUTS = ("force", "trim_mode", "tap1", "tap0", "trim4", "trim3", "trim2", "trim1", "trim0", "done", "fail")


def testbench(header, netlist, vdd):
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    half = vdd / 2
    start = start_time()
    lines = [
        "* trim: pump trim in d_cosim and static phase error",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".include \"{stdcells}\"",
        "* reltol 1e-3, not the detector bench's 1e-4, which halves the time steps of a cycle",
        ".options method=trap reltol=1e-3",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* static controls and the bench's reset and start, each through 1 kOhm into a kit buffer",
        *logic_input("pump_en", "{vdd}", vdd),
        *logic_input("bias_en", "{vdd}", vdd),
        *logic_input("logic0", "0", vdd),
        *logic_input("rst_n", pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, "{vdd}")]), vdd),
        *logic_input("start", pwl([(0, 0), (start, 0), (start + EDGE, "{vdd}"), (start + PERIOD, "{vdd}"),
                                   (start + PERIOD + EDGE, 0)]), vdd),
        "",
        "* bias block, the divider's and output buffer's currents into their consumers' diodes (estimated)",
        "xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias",
        "xload_div ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u",
        "xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* reference and divider output through 100 Ohm into kit buffers, each also into a controller",
        "* kit buffer. fb and the held levels run in local time, which node shift moves to the end",
        "* of the trim.",
        "vshift shift 0 0",
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 100",
        "xbuf_ref ref ref_in vdd 0 sg13g2_buf_1",
        "xlogic_ref ref_logic ref vdd 0 sg13g2_buf_1",
        f"bfb fb_src 0 {shifted_pwl(fb_points(vdd))}",
        "rfb fb_src fb_in 100",
        "xbuf_fb fb fb_in vdd 0 sg13g2_buf_1",
        "xlogic_fb fb_logic fb vdd 0 sg13g2_buf_1",
        "",
        "xpfd ref fb force ib_pfd up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode pump_en ib_pump vmid vctrl tcap vdd 0 pump",
        "xcomparator vctrl tcap vmid vlow vhigh tap0 tap1 cmp_clk ib_cmp cmp_out vdd 0 comparator",
        "xbuf_cmp_clk cmp_clk ref_logic vdd 0 sg13g2_buf_1",
        "xbuf_cmp cmp_logic cmp_out vdd 0 sg13g2_buf_1",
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
        "xw_cmp_clk cmp_clk 0 cparasitic c=5f",
        "",
        "* vctrl held at each level by an ammeter, with the oscillator's control input on it. The vco",
        "* block is on its bias current with its varactor bias from vmid, held off so that its tank",
        "* sits at vdd through the coil. The held source stands in for the filter, as in the detector",
        "* bench, because C1 would pass its charging current into the ammeter for microseconds after",
        "* every level step (its preset switch is weak at the window edges).",
        "vhold vctrl held 0",
        f"blevel held 0 {shifted_pwl(level_points(vdd))}",
        "xvco tankp tankn vctrl logic0 logic0 logic0 logic0 vmid logic0 ib_vco vdd 0 vco",
        "xcoil tankp tankn vdd coil",
        "",
        "* trim logic",
        "* The 0.5 ns delay stands for the clock buffer and flop of the synthesised logic.",
        "acosim_in [ref_logic rst_n start cmp_logic] [clk_d rst_d start_d cmp_d] logic_in",
        ".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)",
        "alow low tie_low",
        ".model tie_low d_pulldown",
        "atrim [clk_d rst_d start_d cmp_d low low] [" + " ".join(f"{name}_d" for name in OUTPUTS) + "] trim_logic",
        f".model trim_logic d_cosim simulation=\"ivlng\" delay=0.5n sim_args=[\"{IMAGE}\"]",
        ".model logic_level d_to_real(zero=0 one={vdd} delay=1p)",
        ".model logic_edge real_to_v(transition_time=100p)",
        "* each output through 100 Ohm into a kit buffer, as into the core's",
    ]
    for name in OUTPUTS:
        lines += [f"ar_{name} {name}_d NULL {name}_r logic_level",
                  f"av_{name} {name}_r {name}_v logic_edge",
                  f"rout_{name} {name}_v {name}_b 100",
                  f"xbuf_out_{name} {name} {name}_b vdd 0 sg13g2_buf_1"]
    lines += [
        "* estimated loads of the sequencer's flops on the flags",
        "xw_done done 0 cparasitic c=5f",
        "xw_fail fail 0 cparasitic c=5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(PROBES),
        f"stop when v(done) > {half:.4f}",
        f"tran {STEP:.3e} {longest_stop():.6e} 0 {STEP:.3e}",
        "let done_at = length(time) - 1",
        "if v(done)[done_at] < " + f"{half:.4f}",
        "  echo \"error: the trim gave no done\"",
        "  quit 1",
        "end",
        "* the pattern over the window starts at the first reference edge after done",
        f"let edges = ceil((time[done_at] - {FIRST_EDGE:.6e}) / {PERIOD:.6e})",
        f"let shift_ns = (edges * {PERIOD:.6e} + {FIRST_EDGE - after_first_edge():.6e}) * 1e9",
        f"let stop_at = edges * {PERIOD:.6e} + {FIRST_EDGE + len(after_pattern()) * PERIOD:.6e}",
        "echo \"trim_shift_ns = $&shift_ns\"",
        "alter vshift dc = $&shift_ns",
        "delete all",
        "stop when time > $&stop_at",
        "resume",
        f"wrdata {TABLE} " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{half:.4f}") + "\n"


def check_netlist(netlist):
    text = Path(netlist).read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise MeasureError(f"{netlist} lacks the cells {', '.join(missing)}")


def shift_from_log(log):
    found = re.findall(r"^trim_shift_ns = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} shift lines in the log, not one")
    return float(found[0]) * 1e-9


def static_errors(table, first_edge, cycles, vdd):
    """Phase of zero net charge at each held level of a pattern whose first ref edge is given."""
    time, current = table["time"], table["i(vhold)"]
    errors, slopes = [], []
    for level in sorted({at for at, _, _ in cycles}):
        indices = [k for k, (at, _, measured) in enumerate(cycles) if at == level and measured]
        edges = first_edge + PERIOD * np.array(indices)
        planned = np.array([cycles[k][1] for k in indices])
        phases = tm.edge_phases(time, table["v(ref)"], table["v(fb)"], vdd / 2, edges)
        if np.any(np.abs(phases - planned) > 10e-12):
            raise MeasureError(f"fb edges at {phases * 1e12} ps against {planned * 1e12} ps planned")
        charges = pm.cycle_charges(time, current, edges, planned, PERIOD, GUARD)
        error, slope = tm.zero_charge_phase(phases, charges)
        errors.append(error)
        slopes.append(slope)
    return np.array(errors), np.array(slopes)


def main():
    header, netlist, folder = signoff_inputs()
    check_netlist(netlist)
    if not IMAGE.is_file():
        raise MeasureError(f"{IMAGE} missing: build it with make -C rtl")
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2

    log = run_ngspice(testbench(header, netlist, vdd), folder, "trim")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = read_table(Path(folder) / TABLE)
    shift = shift_from_log(log)
    time = table["time"]
    after_edge = shift + after_first_edge()
    if time[-1] < after_edge + len(after_pattern()) * PERIOD - GUARD:
        raise MeasureError(f"the run stopped at {time[-1] * 1e9:.1f} ns, before the last pattern's end")

    # trim search
    bits = [table[f"v(trim{bit})"] for bit in range(tm.CODE_BITS)]
    codes, drifts = tm.integrations(time, table["v(trim_mode)"], table["v(tcap)"], bits, vdd, PERIOD, TRIM_CYCLES)
    code = tm.code_at(time, bits, vdd, time[-1])
    failed = float(np.interp(time[-1], time, table["v(fail)"])) > half
    drift = tm.drift_per_code(codes, drifts)

    # static error before the trim at code 16 and after it with the chosen code
    before, _ = static_errors(table, FIRST_EDGE, before_pattern(), vdd)
    after, slopes_after = static_errors(table, after_edge, after_pattern(), vdd)

    figure("static_error_ps", tm.worst_magnitude(after) * 1e12)
    # signed, so that a statistic over samples is taken about the mean offset
    figure("untrimmed_error_ps", before[0] * 1e12)
    figure("code", code)
    figure("steps", len(codes) - 1)
    figure("trim_failed", int(failed))
    figure("drift_per_code_mv", drift * 1e3)
    figure("first_drift_mv", drifts[0] * 1e3)
    for name, value in zip(LEVEL_NAMES, after):
        figure(f"static_error_{name}_ps", value * 1e12)
    figure("icp_ua", slopes_after[0] * 1e6)
    figure("cpu_s", used.ru_utime + used.ru_stime)
    with open(Path(folder) / "integrations.csv", "w") as out:
        out.write("code,drift_mv\n")
        for step_code, step_drift in zip(codes, drifts):
            out.write(f"{step_code},{step_drift * 1e3:.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
