#!/usr/bin/env python3
"""Divider on the tank: fb periods counted on the oscillator's own swing at a crossing of the ranges."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from divider_measure import tank_periods  # noqa: E402
from loop_full import bits, check_log, cpu_seconds, deck_start  # noqa: E402
from measure import MeasureError, crossings, figure, frequency, read_table, run_solving_op, signoff_inputs  # noqa: E402

# Runs of each mode, as (band, ratio) at vmid. In "bands", ratio 27 has the first cell divide by 3
# once a period, so its forcing path is in every count, and bands 4 and 8 lie near 2.87 and 2.76 GHz
# at tt (the lower band swings less). In "top", band 1 lies near 2.86 GHz with slow devices at 1.14 V
# and -40 to -20 C, where the chain's CMOS stages are slowest, and ratios 28 and 29 are those of
# word 28.7.
MODES = {"bands": ((4, 27), (8, 27)), "top": ((1, 28), (1, 29))}
# the top mode must run at the top of the range, or its rows judge a lower frequency
TOP_LOWEST_GHZ = 2.855
SYNC_OFF, SYNC_EDGE = 0.3e-9, 60e-12
# The output buffer is off at the operating point, as it is until lock, and on well before the count.
# Enabled there, it left ngspice with no operating point at ss, -40 C on both solvers at their defaults.
OUT_ON = 2e-9
# The first cell is kicked into one of its states by a differential pulse on both latches, so a
# cell that only failed to leave its balanced start still counts right from there.
KICK_AT, KICK_WIDTH, KICK_CURRENT = 15e-9, 100e-12, 200e-6
COUNT_FROM = 20e-9
STOP = 70e-9
FIRST, STEP = 1e-12, 7e-12
# tank start, as in the loop bench's oscillator runs
COIL_START = 8e-3

DECK = """
vsupply vdd 0 {vdd}
vhigh logic_high 0 {vdd}

* vctrl held at vmid by the filter's preset, as during the band search
xfilter vctrl preset_b vmid vdd 0 filter
xload_vctrl vctrl 0 cparasitic c=30f

* controls through kit buffers, as in the core
{buffers}
vsync sync_source 0 pwl(0 {vdd} {sync_off} {vdd} {sync_end} 0)
xbuf_sync sync_b sync_source vdd 0 sg13g2_buf_1
vout_en out_en_source 0 pwl(0 0 {out_on} 0 {out_end} {vdd})
xbuf_out_en out_en_b out_en_source vdd 0 sg13g2_buf_1

xbias en_b ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias
* the other bias outputs into their consumers' input diodes, estimated
xload_pfd ib_pfd ib_pfd 0 0 sg13_lv_nmos w=2u l=1u
xload_pump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u

xtank vctrl band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b
+ ib_vco ib_div ib_buf clk_out fb_div vdd 0 oro_spread_core_tank
* fb_div as in the core: the detector input and the kit buffer to the logic
xbuf_fb fb fb_div vdd 0 sg13g2_buf_1
xw_fb fb_div 0 cparasitic c=8f
xload_fb_pfd fb_div 0 cparasitic c=5f
cclk_out clk_out 0 100f
xload_fb fb 0 cparasitic c=5f

* kick of the first cell's master and slave
ikick_master xtank.xdivider.map xtank.xdivider.man pulse(0 {kick} {kick_at} 10p 10p {kick_width} 1)
ikick_slave xtank.xdivider.ap xtank.xdivider.an pulse(0 {kick} {kick_at} 10p 10p {kick_width} 1)

.ic v(xtank.tankp)={tank_p} v(xtank.tankn)={tank_n} v(vctrl)={vmid} v(xfilter.c1top)={vmid}
* At -40 C the operating point search stopped on the bias block's tap transistors with the default
* gmin and iteration limits, on either solver.
.options method=trap klu gmin=1e-15 itl1=1000 itl6=1000
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xtank.tankp) v(xtank.tankn) v(fb_div) v(xtank.xdivider.ap) v(xtank.xdivider.an) v(xtank.xdivider.xsa.t)
tran {first} {stop} 0 {step}
let tank = v(xtank.tankp) - v(xtank.tankn)
let cml = v(xtank.xdivider.ap) - v(xtank.xdivider.an)
let tail = v(xtank.xdivider.xsa.t)
wrdata {data} tank v(fb_div) cml tail
.endc
.end
"""


def deck(header, netlist, vdd, band, ratio, data):
    levels = bits(band, ["band0", "band1", "band2", "band3"]) | bits(ratio - 16, ["p0", "p1", "p2", "p3"])
    levels |= {"en": 1, "preset": 1}
    buffers = "\n".join(f"xbuf_{name} {name}_b {'logic_high' if level else '0'} vdd 0 sg13g2_buf_1"
                        for name, level in levels.items())
    return deck_start(f"divider on the tank, band {band}, ratio {ratio}", header, netlist) + DECK.format(
        vdd=vdd, vmid=f"{vdd / 2:.4f}", buffers=buffers, sync_off=SYNC_OFF, sync_end=SYNC_OFF + SYNC_EDGE,
        out_on=OUT_ON, out_end=OUT_ON + SYNC_EDGE,
        kick=KICK_CURRENT, kick_at=KICK_AT, kick_width=KICK_WIDTH, tank_p=vdd + COIL_START,
        tank_n=vdd - COIL_START, first=FIRST, stop=STOP, step=STEP, data=data)


def run_band(folder, header, netlist, vdd, band, ratio):
    name = f"tank_band{band}_ratio{ratio}"
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = deck(header, netlist, vdd, band, ratio, data.name)
    log = run_solving_op([text, text.replace("method=trap klu", "method=trap")], folder, name)
    check_log(log, name)
    return read_table(data)


def main(mode):
    if mode not in MODES:
        raise MeasureError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    runs = MODES[mode]
    measure.NICENESS = measure.SHORT_NICENESS
    header, netlist, folder = signoff_inputs()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD unset")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        tables = list(pool.map(lambda run: run_band(folder, header, netlist, vdd, *run), runs))

    wrong_total = 0
    lowest_ghz = np.inf
    for (band, ratio), data in zip(runs, tables):
        time, tank = data["time"], data["tank"]
        counted = time >= COUNT_FROM
        tank_rises = crossings(time, tank, 0.0, "rise")
        wrong, counts = tank_periods(time, data["v(fb_div)"], tank_rises, vdd, ratio, COUNT_FROM)
        print(f"# band {band}, ratio {ratio}: fb periods of {counts.tolist()} tank cycles "
              f"from {COUNT_FROM * 1e9:g} ns")
        run = f"band{band}" if mode == "bands" else f"band{band}_ratio{ratio}"
        tank_ghz = figure(f"tank_ghz_{run}", frequency(time, tank, 0.0, COUNT_FROM) / 1e9)
        figure(f"tank_swing_v_{run}", 0.5 * (tank[counted].max() - tank[counted].min()))
        figure(f"cml_swing_v_{run}", 0.5 * (data["cml"][counted].max() - data["cml"][counted].min()))
        figure(f"tail_v_{run}", np.trapezoid(data["tail"][counted], time[counted]) / (time[-1] - time[counted][0]))
        figure(f"wrong_periods_{run}", wrong)
        wrong_total += wrong
        lowest_ghz = min(lowest_ghz, tank_ghz)
    figure("wrong_periods", wrong_total)
    figure("cpu_s", cpu_seconds(), 4)
    if mode == "top" and lowest_ghz < TOP_LOWEST_GHZ:
        raise MeasureError(f"the tank ran at {lowest_ghz:.4f} GHz, below the top of the range")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "bands")
    except MeasureError as error:
        print(f"divider tank bench: {error}", file=sys.stderr)
        sys.exit(1)
