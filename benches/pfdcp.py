#!/usr/bin/env python3
"""Detector-and-pump bench: phase sweep, frequency detection, reference spur and the pump over the control window."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pfdcp_measure as pm  # noqa: E402
from measure import MeasureError, figure, read_table, run_solving_op, signoff_inputs  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ("pfd", "pump", "bias", "filter", "vco")

FREF = 100e6
PERIOD = 1 / FREF
FIRST_EDGE = 20e-9      # first reference edge, after the filter preset lets go
EDGE = 50e-12           # source edges, before the kit buffers
FB_HIGH = 3.6e-9        # the divider's last cell stays high for about ten oscillator periods
STEP = 100e-12          # largest time step, 100 a reference period
CYCLES_PER_PHASE = 2    # one to settle, one measured
RESTART_CYCLES = 3      # at zero phase between the two branches
GUARD = 0.5e-9          # charge windows open this long before a cycle's first edge
# KLU took a fifth off a window run at tt; the sparse solver stays as the fallback where KLU finds
# no operating point
SOLVER = ".options method=trap reltol={reltol:g} klu"
# The charges of a cycle and the spur's ripple of some 20 uV need reltol 1e-4: at 1e-3 the ripple
# read up to 2.7 times larger. The frequency-detection runs, whose row holds by a factor of two, run
# at ngspice's 1e-3, where their figure moved by under 0.4 %.
CHARGE_RELTOL = 1e-4
TRIM_NOMINAL = 16
FREQUENCY_OFFSET = 0.10
FREQUENCY_SETTLE, FREQUENCY_CYCLES = 5, 20    # 20 reference cycles hold two whole beat periods
SPUR_CYCLES, SPUR_MEASURED = 30, 10           # R1 C2 is 50 ns, so the ripple is periodic after 20
KVCO = 200e6
WINDOW_MARGIN = 0.35                          # control window edges from either rail
WINDOW_CYCLES, WINDOW_MEASURED = 8, 3         # the net charge is steady from the sixth cycle on
WINDOW_PROBES = ["i(vhold)", "v(xpump.dump)", "v(xpump.po)"]


def sweep_branches():
    """Phase errors from zero outwards, ref leading then fb leading: fine around zero, coarse to
    just short of a period. Each branch starts from zero, so the edge memories follow the phase
    the way a loop drives them."""
    fine = np.arange(1, 13) * 0.1e-9
    zero = np.array([25, 50, 75]) * 1e-12
    coarse = np.array([1.6, 2, 3, 4, 5, 6, 7, 8, 9, 9.25, 9.5]) * 1e-9
    branch = np.unique(np.round(np.concatenate((zero, fine, coarse)), 15))
    return np.concatenate(([0.0], branch)), -branch


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def fb_wave(rises, vdd):
    """The divider's output shape: a rising edge at each time, high for FB_HIGH."""
    rises = np.asarray(rises, float)
    if np.any(np.diff(rises) < FB_HIGH + 3 * EDGE) or rises[0] < EDGE:
        raise MeasureError("fb pulses would overlap")
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + FB_HIGH, "{vdd}"), (rise + FB_HIGH + EDGE, 0)]
    return pwl(points)


def testbench(header, netlist, vdd, fb_source, load, stop, probes, trim=TRIM_NOMINAL, force=0, trim_mode=0,
              idle=("vco", "div", "cmp", "buf"), reltol=CHARGE_RELTOL):
    """Detector, pump and bias with their sources. A control is 0, 1 or a source of its own.
    The bias outputs named in idle go into their consumers' diodes, estimated."""
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    logic = {f"trim{bit}": trim >> bit & 1 for bit in range(5)}
    logic.update(force=force, trim_mode=trim_mode, pump_en=1, bias_en=1)
    lines = [
        "* pfdcp: detector and pump",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".include \"{stdcells}\"",
        SOLVER.format(reltol=reltol),
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* static controls, each from a kit buffer",
    ]
    for name, level in logic.items():
        source = level if isinstance(level, str) else ("{vdd}" if level else 0)
        lines += [f"v{name} {name}_src 0 {source}",
                  f"r{name} {name}_src {name}_in 1k",
                  f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "* bias block, its other outputs into their consumers' diodes (estimated)",
        "xbias bias_en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias",
    ]
    for name in idle:
        lines.append(f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u")
    lines += [
        "",
        "* reference and divider output through 100 Ohm into kit buffers; each input also drives a",
        "* controller's kit buffer, so that both see the same load",
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 100",
        "xbuf_ref ref ref_in vdd 0 sg13g2_buf_1",
        "xlogic_ref ref_logic ref vdd 0 sg13g2_buf_1",
        f"vfb fb_src 0 {fb_source}",
        "rfb fb_src fb_in 100",
        "xbuf_fb fb fb_in vdd 0 sg13g2_buf_1",
        "xlogic_fb fb_logic fb vdd 0 sg13g2_buf_1",
        "",
        "xpfd ref fb force ib_pfd up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode pump_en ib_pump vmid out tcap vdd 0 pump",
        "",
        "* routes between the blocks and the comparator input on tcap, estimated",
        "xw_up up 0 cparasitic c=3f",
        "xw_upb upb 0 cparasitic c=3f",
        "xw_dn dn 0 cparasitic c=3f",
        "xw_dnb dnb 0 cparasitic c=3f",
        "xw_ref ref 0 cparasitic c=8f",
        "xw_fb fb 0 cparasitic c=8f",
        "xw_tcap tcap 0 cparasitic c=10f",
        "",
        *load,
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {STEP:.3e} {stop:.6e}",
        f"wrdata table.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}") + "\n"


HOLD = ["* output held at vdd/2 by a stiff source, which takes the pump's charge",
        "vhold out 0 {vdd/2}"]


def filter_load(vdd):
    release = FIRST_EDGE / 2
    return ["* loop filter, preset to vmid until half way to the first edge",
            f"vpreset preset_src 0 {pwl([(0, '{vdd}'), (release, '{vdd}'), (release + EDGE, 0)])}",
            "rpreset preset_src preset_in 1k",
            "xbuf_preset preset preset_in vdd 0 sg13g2_buf_1",
            "xfilter out preset vmid vdd 0 filter",
            "",
            "* the oscillator's control input: the vco block on its bias current with its varactor bias",
            "* from vmid, as in the core. It is held off, so its tank sits at vdd through the coil. Running",
            "* it would cost a 2.8 GHz time step over the whole run.",
            "vlogic0 logic0_src 0 0",
            "rlogic0 logic0_src logic0_in 1k",
            "xbuf_logic0 logic0 logic0_in vdd 0 sg13g2_buf_1",
            "xvco tankp tankn out logic0 logic0 logic0 logic0 vmid logic0 ib_vco vdd 0 vco",
            "xcoil tankp tankn vdd coil",
            "xw_vctrl out 0 cparasitic c=10f"]


def window_levels(vdd):
    return {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}


def check_netlist(netlist):
    text = Path(netlist).read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise MeasureError(f"{netlist} lacks the cells {', '.join(missing)}")


def run(name, deck, folder):
    """Run a deck of testbench() as NAME.sp, writing its table to NAME.txt, so runs can share a folder."""
    deck = deck.replace("wrdata table.txt", f"wrdata {name}.txt")
    solver = re.search(r"^\.options method=trap reltol=\S+ klu$", deck, flags=re.MULTILINE)
    if solver is None:
        raise MeasureError(f"{name}: the deck has no solver line of testbench()")
    run_solving_op([deck, deck.replace(solver.group(0), solver.group(0)[:-len(" klu")])], folder, name)
    return read_table(Path(folder) / f"{name}.txt")


def main():
    header, netlist, folder = signoff_inputs()
    check_netlist(netlist)
    vdd = float(os.environ["SIGNOFF_VDD"])
    hold = [line.replace("{vdd/2}", f"{vdd / 2:.4f}") for line in HOLD]

    # The runs go at once, one ngspice process each.
    # Phase sweep, one long run with the fb edge stepped: up the ref-leading branch, back to zero
    # for RESTART_CYCLES, then down the fb-leading branch.
    rising, falling = sweep_branches()
    per_cycle = np.concatenate((np.repeat(rising, CYCLES_PER_PHASE), np.zeros(RESTART_CYCLES),
                                np.repeat(falling, CYCLES_PER_PHASE)))
    refs = FIRST_EDGE + PERIOD * np.arange(len(per_cycle))
    # the first cycle back at zero has no fb edge, which would come too soon after the last one;
    # the edge memory drops the spare ref edge and is at zero again a cycle later
    rises = np.delete(refs + per_cycle, len(rising) * CYCLES_PER_PHASE)
    decks = {"sweep": testbench(header, netlist, vdd, fb_wave(rises, vdd), hold, refs[-1] + PERIOD,
                                ["i(vhold)", "v(up)", "v(dn)"])}

    # frequency detection, divider fast and slow by 10 %
    cycles = FREQUENCY_SETTLE + FREQUENCY_CYCLES
    for ratio in (1 + FREQUENCY_OFFSET, 1 - FREQUENCY_OFFSET):
        fb_rises = FIRST_EDGE + PERIOD / ratio * np.arange(int(cycles * ratio) + 2)
        decks["fbfast" if ratio > 1 else "fbslow"] = testbench(
            header, netlist, vdd, fb_wave(fb_rises, vdd), hold, FIRST_EDGE + cycles * PERIOD + PERIOD / 2,
            ["i(vhold)"], reltol=1e-3)

    # reference spur at zero phase error, pump into the loop filter
    spur_rises = FIRST_EDGE + PERIOD * np.arange(SPUR_CYCLES + 1)
    decks["spur"] = testbench(header, netlist, vdd, fb_wave(spur_rises, vdd), filter_load(vdd),
                              FIRST_EDGE + (SPUR_CYCLES + 0.5) * PERIOD, ["v(out)"], idle=("div", "cmp", "buf"))

    # the pump at zero phase error with its output held at each edge of the control window and at vmid
    window_rises = FIRST_EDGE + PERIOD * np.arange(WINDOW_CYCLES + 1)
    for name, level in window_levels(vdd).items():
        decks[f"window_{name}"] = testbench(header, netlist, vdd, fb_wave(window_rises, vdd),
                                            [f"vhold out 0 {level:.4f}"],
                                            FIRST_EDGE + (WINDOW_CYCLES + 0.5) * PERIOD, WINDOW_PROBES)

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run, name, deck, folder) for name, deck in decks.items()}
        tables = {name: future.result() for name, future in futures.items()}

    table = tables["sweep"]
    time, current = table["time"], table["i(vhold)"]
    last = np.arange(CYCLES_PER_PHASE - 1, len(rising) * CYCLES_PER_PHASE, CYCLES_PER_PHASE)
    offset = len(rising) * CYCLES_PER_PHASE + RESTART_CYCLES
    measured = np.concatenate((last, offset + np.arange(CYCLES_PER_PHASE - 1, len(falling) * CYCLES_PER_PHASE,
                                                        CYCLES_PER_PHASE)))
    charges = pm.cycle_charges(time, current, refs[measured], per_cycle[measured], PERIOD, GUARD)
    order = np.argsort(per_cycle[measured])
    phases, charges, measured = per_cycle[measured][order], charges[order], measured[order]

    icp, _ = pm.line_fit(*[a[np.abs(phases) <= 1e-9] for a in (phases, charges)])
    zero = int(np.argmin(np.abs(phases)))
    if phases[zero] != 0:
        raise MeasureError("the sweep has no zero phase error")
    start = refs[measured[zero]] - GUARD
    overlap = pm.overlap(time, table["v(up)"], table["v(dn)"], vdd / 2, start, start + PERIOD)

    begin = FIRST_EDGE + FREQUENCY_SETTLE * PERIOD - PERIOD / 2
    window = FREQUENCY_CYCLES * PERIOD
    means = [pm.window_charge(tables[name]["time"], tables[name]["i(vhold)"], begin, begin + window) / window
             for name in ("fbfast", "fbslow")]

    begin = FIRST_EDGE + (SPUR_CYCLES - SPUR_MEASURED) * PERIOD - PERIOD / 2
    ripple = pm.tone_amplitude(tables["spur"]["time"], tables["spur"]["v(out)"], FREF, begin, SPUR_MEASURED)

    window_edges = FIRST_EDGE + PERIOD * np.arange(WINDOW_CYCLES - WINDOW_MEASURED, WINDOW_CYCLES)
    window_charges, dump_offsets = {}, {}
    for name in window_levels(vdd):
        window = tables[f"window_{name}"]
        window_charges[name] = pm.mean_cycle_charge(window["time"], window["i(vhold)"], window_edges, PERIOD, GUARD)
        dump_offsets[name] = pm.mean_difference(window["time"], window["v(xpump.dump)"], window["v(xpump.po)"],
                                                window_edges[0] - GUARD, window_edges[-1] - GUARD + PERIOD)

    figure("inl_pct", pm.inl_pct(phases, charges))
    figure("zero_gain_ratio", pm.zero_gain_ratio(phases, charges))
    figure("inversions", pm.inversions(phases, charges, icp * PERIOD))
    figure("freq_detect", pm.frequency_detect(means[0], means[1], icp))
    figure("ref_spur_dbc", pm.spur_dbc(ripple, KVCO, FREF))
    figure("q0_fc", charges[zero] * 1e15)
    figure("overlap_ps", overlap * 1e12)
    figure("icp_ua", icp * 1e6)
    figure("ripple_uv", ripple * 1e6)
    figure("window_charge_fc", pm.spread(list(window_charges.values())) * 1e15)
    figure("dump_offset_mv", pm.worst_magnitude(list(dump_offsets.values())) * 1e3)
    for name in window_levels(vdd):
        figure(f"q0_{name}_fc", window_charges[name] * 1e15)
        figure(f"dump_offset_{name}_mv", dump_offsets[name] * 1e3)
    with open(Path(folder) / "sweep_charges.csv", "w") as out:
        out.write("phase_ns,charge_fc\n")
        for phase, charge in zip(phases, charges):
            out.write(f"{phase * 1e9:.4f},{charge * 1e15:.5f}\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
