#!/usr/bin/env python3
"""Divider bench: cycle count of every output period against its word, at 1.1 times the oscillator's top
and 0.9 times its bottom frequency."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from divider_measure import (counted_edges, fb_edges, input_edges, period_counts, ratio_errors,  # noqa: E402
                              tail_margin, word_at)
from loop_full import cpu_seconds  # noqa: E402
from measure import MeasureError, crossings, figure, read_table, run_ngspice, signoff_inputs  # noqa: E402

# 1.1 times the oscillator's highest frequency at each corner (3.038, 2.932 and 3.137 GHz)
FIN = {"tt": 3.34e9, "slow": 3.23e9, "fast": 3.45e9}
# 0.9 times its lowest (2.563, 2.476 and 2.658 GHz). A first cell that swallowed two cycles for
# one at fast near 2.6 GHz counted right at the top.
FIN_LOW = {"tt": 2.31e9, "slow": 2.23e9, "fast": 2.39e9}

# CML tails: the four latches of the first cell and the converter
TAILS = ["xma", "xsa", "xmb", "xsb", "xtc"]

# a new word every period over 26 to 30 (27-28-27, 28-27-28 and both 26-30 jumps
# included), then the ends of the range, 16 and 31, held for a few periods
SEQUENCE = [28, 27, 28, 27, 26, 30, 26, 29, 27, 30, 28, 26, 29, 28, 30, 27, 29, 26, 28, 29, 30, 29, 27, 26,
            16, 16, 16, 16, 31, 31, 31, 31]

SYNC_RELEASE = 2e-9

# Largest time step of both runs. Against 20 ps, 30 ps left every count and restart as it was at tt,
# slow and fast, and moved the tail margins by at most 0.8 mV, the power by 0.1 % and the fb high
# time by 0.1 % (20 ps had done as well against steps of 1/50 of the input period).
MAX_STEP = 30e-12

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def ring(words, vdd):
    """XSPICE shift rings clocked by fb, standing in for the modulator's word register.

    Each bit is a ring of flip-flops preset to the sequence. Its output moves 1 ns after
    every fb rising edge and reaches p through a kit buffer."""
    length = len(words)
    lines = [
        f".model divider_fbin adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".model divider_word d_dff(clk_delay=0.9e-9 set_delay=1e-12 reset_delay=1e-12)",
        f".model divider_wout dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=80e-12 t_fall=80e-12)",
        "afbin [fb] [fbclk] divider_fbin",
        f"vinit inita 0 pulse({vdd:.4f} 0 0.5n 20p 20p 1 2)",
        "ainit [inita] [init] divider_fbin",
    ]
    for bit in range(4):
        for stage in range(length):
            # stage j starts with word[L-1-j], so the ring's output starts with word[0]
            value = (words[length - 1 - stage] - 16) >> bit & 1
            setting = "init NULL" if value else "NULL init"
            lines.append(f"aw{bit}_{stage} w{bit}_{(stage - 1) % length} fbclk {setting} "
                         f"w{bit}_{stage} NULL divider_word")
        lines.append(f"ad{bit} [w{bit}_{length - 1}] [wa{bit}] divider_wout")
        lines.append(f"rw{bit} wa{bit} wr{bit} 100")
        lines.append(f"xbw{bit} p{bit} wr{bit} vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


VECTORS = ["v(inp)", "v(inn)", "v(fb)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(sync)", "i(vdiv)", "i(vib)"]
TAIL_VECTORS = [f"@n.xdut.{tail}.xt.nsg13_lv_nmos[{value}]" for tail in TAILS for value in ("vds", "vdss")]


def deck(header, netlist, words, fin, stop, vdd, table):
    return f"""divider chain at {fin / 1e9:.3f} GHz
.include {header}
.include {netlist}
.include {STDCELLS}

vdd vdd 0 {{vdd}}
vdiv vdiv 0 {{vdd}}

* tank: differential sine at vdd, 0.25 V a side, through the tank's own impedance
vsp sp 0 dc {{vdd}} sin({{vdd}} 0.25 {fin} 0 0 0)
vsn sn 0 dc {{vdd}} sin({{vdd}} 0.25 {fin} 0 0 180)
rsp sp inp 100
rsn sn inn 100

* bias block on the bench rail, enabled through a kit buffer, its unused outputs into
* NMOS diodes like their consumers
vbe bea 0 {{vdd}}
xbe biasen bea vdd 0 sg13g2_buf_1
xbias biasen ibp ibpump ibvco ib ibcmp ibbuf vmid vlow vhigh vdd 0 bias
xlpump ibpump ibpump 0 0 sg13_lv_nmos w=1u l=1u
xlvco ibvco ibvco 0 0 sg13_lv_nmos w=1u l=1u
xlcmp ibcmp ibcmp 0 0 sg13_lv_nmos w=1u l=1u
xlbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=1u l=1u
vib ib ibd 0

* sync held until {SYNC_RELEASE * 1e9:g} ns, then released
vsy sya 0 pulse({{vdd}} 0 {SYNC_RELEASE} 80p 80p 1 2)
rsy sya syr 100
xbs sync syr vdd 0 sg13g2_buf_1

{ring(words, vdd)}

xdut inp inn p0 p1 p2 p3 sync ibd fb vdiv 0 divider
* The first cell starts from one of its states, as it does behind a starting tank. From the
* balanced operating point, at 2.23 and 2.35 GHz at slow the symmetric input never tipped it.
.ic v(xdut.ap)={vdd:.4f} v(xdut.an)={vdd - 0.45:.4f} v(xdut.map)={vdd:.4f} v(xdut.man)={vdd - 0.45:.4f}

* fb load: the detector, with its reference held low, the controller's kit buffer and
* 10 fF of wire
vref refa 0 0
xbr ref refa vdd 0 sg13g2_buf_1
xbf force refa vdd 0 sg13g2_buf_1
xpfd ref fb force ibp up upb dn dnb vdd 0 pfd
xlc fbc fb vdd 0 sg13g2_buf_1
xwf fb 0 cparasitic c=10f

.save {' '.join(VECTORS + TAIL_VECTORS)}
.options method=trap klu
.tran {MAX_STEP:.4g} {stop:.4g}
.control
set num_threads=1
* The word rings would lower trtol from 7 to 1 for the whole circuit, so the default of the
* other benches is set back.
set xtrtol=7
run
set wr_vecnames
set wr_singlescale
wrdata {table} {' '.join(VECTORS + TAIL_VECTORS)}
.endc
.end
"""


def simulate(name, words, fin, periods, folder, vdd):
    header, netlist, _ = signoff_inputs()
    stop = SYNC_RELEASE + (sum(words[:periods]) + 40) / fin
    table = f"{name}.txt"
    run_ngspice(deck(header, netlist, words, fin, stop, vdd, table), folder, name)
    return read_table(Path(folder) / table)


def judge(data, vdd):
    """Counts, commands and high times of every whole period after the first fb edge that follows sync."""
    time = data["time"]
    # the period that sync cuts short ends at the first rising edge after release
    rises, highs = fb_edges(time, data["v(fb)"], vdd, SYNC_RELEASE + 1e-9)
    inputs = input_edges(time, data["v(inp)"], data["v(inn)"])
    rises = counted_edges(inputs, rises)
    highs = highs[:max(len(rises) - 1, 0)]
    counts = period_counts(inputs, rises)
    commands = word_at(time, [data[f"v(p{bit})"] for bit in range(4)], vdd, rises[:-1])
    return counts, commands, highs, rises


def main():
    _, _, folder = signoff_inputs()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD unset")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in FIN:
        raise MeasureError(f"no input frequency for corner {corner!r}")
    runs = [("divider", FIN[corner]), ("divider_low", FIN_LOW[corner])]
    # both ends at once, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        tables = list(pool.map(lambda run: simulate(run[0], SEQUENCE, run[1], len(SEQUENCE) + 1, folder, vdd), runs))
    errors_total, highs_operating, margins_found = 0, [], []
    for (name, fin), data in zip(runs, tables):
        end = "top" if name == "divider" else "low"
        figure(f"input_{end}_ghz", fin / 1e9)
        fb_rises = crossings(data["time"], data["v(fb)"], 0.5 * vdd, "rise")
        if np.count_nonzero(fb_rises > SYNC_RELEASE + 1e-9) < 2 and len(input_edges(data["time"], data["v(inp)"],
                                                                                     data["v(inn)"])) > 100:
            # the input ran but the chain gave no whole period: every commanded period is wrong
            print(f"{name}: no whole fb period after the restart at {fin / 1e9:.3f} GHz")
            errors_total += len(SEQUENCE)
            figure(f"ratio_errors_{end}", len(SEQUENCE))
            continue
        counts, commands, highs, rises = judge(data, vdd)
        errors, wrong = ratio_errors(counts, commands)
        for index, count, command in wrong:
            print(f"{name}: period {index}: {count} input cycles, word {command}")
        seen = sorted(set(commands.tolist()))
        if errors == 0 and not {16, 26, 27, 28, 29, 30, 31} <= set(seen):
            # a chain that counts right must have been given every word, or the stimulus failed
            raise MeasureError(f"{name}: the run reached only the words {seen}")
        operating = (commands >= 26) & (commands <= 30)
        errors_total += errors
        if np.any(operating):
            highs_operating.append(np.min(highs[operating]))

        # tail headroom over the counted periods, one input cycle at a time
        inputs = input_edges(data["time"], data["v(inp)"], data["v(inn)"])
        cycles = inputs[(inputs >= rises[0]) & (inputs <= rises[-1])]
        margins = {tail: (data[f"@n.xdut.{tail}.xt.nsg13_lv_nmos[vds]"],
                          data[f"@n.xdut.{tail}.xt.nsg13_lv_nmos[vdss]"]) for tail in TAILS}
        margin, worst = tail_margin(data["time"], margins, cycles)
        margins_found.append((margin, f"{worst} at {fin / 1e9:.3f} GHz"))
        figure(f"ratio_errors_{end}", errors)
        figure(f"periods_{end}", len(counts))
        figure(f"tail_margin_{end}_mv", margin * 1e3)
        if name != "divider":
            continue

        # at the top frequency: power, bias and restart
        # time-weighted, since the steps are not even
        window = (data["time"] >= rises[0]) & (data["time"] <= rises[-1])
        time, current = data["time"][window], data["i(vdiv)"][window]
        power = -np.trapezoid(current, time) / (time[-1] - time[0]) * vdd
        bias = np.trapezoid(data["i(vib)"][window], time) / (time[-1] - time[0])
        # input cycles from the release of sync to the first fb rising edge
        release = crossings(data["time"], data["v(sync)"], 0.5 * vdd, "fall")
        if len(release) != 1:
            raise MeasureError(f"sync falls {len(release)} times")
        restart = period_counts(inputs, [release[0], rises[0]])[0]
        figure("power_mw", power * 1e3)
        figure("bias_ua", bias * 1e6)
        figure("restart_cycles", restart)

    # the rows: errors at both ends of the range, and the worst of the runs that divided for the rest
    figure("ratio_errors", errors_total)
    if highs_operating:
        figure("fb_high_min_ns", min(highs_operating) * 1e9)
    if not margins_found:
        raise MeasureError("the chain divided in neither run, so no tail margin")
    margin, worst = min(margins_found)
    print(f"smallest tail margin in {worst}")
    figure("tail_margin_mv", margin * 1e3)
    figure("cpu_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
