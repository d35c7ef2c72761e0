#!/usr/bin/env python3
"""Whole transistor loop at tt from preset codes and control with a 0.25 ns phase error, until settled (make loop-full, outside CI)."""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import full_agreement  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError, figure, frequency, run_ngspice, signoff_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REF_HZ = 100e6
WORD = 28.25
TARGET_HZ = WORD * REF_HZ
PHASE_ERROR = 0.25e-9
RUN = 2.4e-6
# 50 steps of a VCO cycle
STEP = 7e-12
# The varactors' charge starts away from the operating point, and at ff, 125 C a first time step of
# STEP / 100 fails on it. A 1 ps print step starts ngspice at 10 fs.
FIRST = 1e-12
# filter capacitors as drawn, C2 with its share of the varactor and pump parasitics
C1, C2 = 56e-12, 2.4e-12
# the divider's ratio 28 while the oscillator runs open
OPEN_RATIO_BITS = {"p0": 0, "p1": 0, "p2": 1, "p3": 1}
# estimated wires on vctrl outside the oscillator: the pump output and the comparator input
VCTRL_WIRES = 30e-15
# control cycles at the end of the run that give its locked control
LOCKED_CYCLES = 64
# one comparator decision in lock, as the controller clocks it once in 256 cycles
COMPARE_CYCLE = 128
# tank kick that starts the oscillator from the operating point
KICK = 1e-3
# short run that finds the first fb edge: its one reference edge and its end
PROBE_REF, PROBE_STOP = 40e-9, 43e-9
REF_EDGE = 60e-12


def deck_start(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.expandvars(STDCELLS)}",
        f".include {ROOT / 'spice/oro_spread_core.spice'}",
    ])


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


# Oscillator alone, to find the starting band and control

OSCILLATOR = """
vsupply vdd 0 {vdd}
vhigh logic_high 0 {vdd}

* Control through the loop filter, as the pump leaves it. The varactors put a 2f ripple of some
* tens of mV on vctrl, which moves the frequency by about 0.2 % against a stiff control, so the
* filter must be there. 100 kOhm sets the DC level and is open at the ripple.
vcontrol control_source 0 {vctrl}
rcontrol control_source vctrl 100k
xfilter vctrl preset_b vmid vdd 0 filter
* estimated load of the pump output and the comparator input on vctrl
xload_vctrl vctrl 0 cparasitic c=30f

* controls through kit buffers, as in the core
{buffers}

xbias en_b ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd 0 bias
* estimated loads for the bias outputs of the detector, pump and comparator: their input diodes
xload_pfd ib_pfd ib_pfd 0 0 sg13_lv_nmos w=2u l=1u
xload_pump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u

xtank vctrl band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b
+ ib_vco ib_div ib_buf clk_out fb_div vdd 0 oro_spread_core_tank
xbuf_fb fb fb_div vdd 0 sg13g2_buf_1
* estimated loads: the clock tree input on the output, a logic input on fb
cclk_out clk_out 0 100f
xload_fb fb 0 cparasitic c=5f

.ic v(xtank.tankp)={kick_p} v(xtank.tankn)={kick_n} v(vctrl)={vctrl} v(xfilter.c1top)={vctrl}
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xtank.tankp) v(xtank.tankn) v(fb)
tran {first} {stop} 0 {step}
let tank = v(xtank.tankp) - v(xtank.tankn)
wrdata {data} tank v(fb)
.endc
.end
"""


def oscillator_frequency(folder, header, netlist, vdd, band, vctrl, stop=25e-9, settle=12e-9):
    """Tank frequency at one band and control, with the divider at ratio 28 and the output buffer loaded."""
    levels = bits(band, ["band0", "band1", "band2", "band3"]) | OPEN_RATIO_BITS
    levels |= {"en": 1, "sync": 0, "out_en": 1, "preset": 0}
    buffers = "\n".join(f"xbuf_{name} {name}_b {'logic_high' if level else '0'} vdd 0 sg13g2_buf_1"
                        for name, level in levels.items())
    name = f"oscillator_b{band}_v{round(vctrl * 1000)}"
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck = deck_start(f"loop oscillator, band {band}, vctrl {vctrl:.4f} V", header, netlist) + OSCILLATOR.format(
        vdd=vdd, vctrl=f"{vctrl:.6f}", buffers=buffers, kick_p=vdd + KICK, kick_n=vdd - KICK, first=FIRST,
        step=STEP, stop=stop, data=data.name)
    log = run_ngspice(deck, folder, name)
    check_log(log, name)
    table = loop_measure.read_run(data, ["time", "tank", "v(fb)"])
    tank_hz = frequency(table["time"], table["tank"], 0.0, t_from=settle, edges=20)
    fb_hz = frequency(table["time"], table["v(fb)"], vdd / 2, t_from=5e-9)
    if abs(tank_hz / fb_hz / 28 - 1) > 0.01:
        raise MeasureError(f"{name}: the tank runs at {tank_hz:.5g} Hz but fb at {fb_hz:.5g} Hz, not a 28th")
    return tank_hz


def check_log(log, name):
    """ngspice only warns where an .ic names no node, and the run then starts from elsewhere."""
    if match := re.search(r"(?im)^warning.*ic on non-existent node.*$", log):
        raise MeasureError(f"{name}: {match[0].strip()}")


def find_start(folder, header, netlist, vdd, log_line):
    """The band whose frequency at mid-supply lies nearest the target, and its control for the target."""
    vmid = vdd / 2
    measured = {}

    def at(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in measured:
            measured[key] = oscillator_frequency(folder, header, netlist, vdd, band, vctrl)
            log_line(f"oscillator band {band} vctrl {vctrl:.4f} V: {measured[key] / 1e9:.5f} GHz")
        return measured[key]

    band = loop_measure.search_band(lambda code: at(code, vmid), TARGET_HZ)
    controls = [vmid - 0.1, vmid, vmid + 0.1]
    freqs = [at(band, vctrl) for vctrl in controls]
    vctrl = loop_measure.control_for(controls, freqs, TARGET_HZ, vmid)
    if not 0.35 <= vctrl <= vdd - 0.35:
        raise MeasureError(f"band {band} needs {vctrl:.3f} V, outside the control window")
    return band, vctrl


# Whole loop

LOOP = """
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
* The bench supply feeds only the reference buffer, whose current sits at zero between edges, where
* the current tolerance stalls the time step. A bleed load keeps it away from zero.
rbench_bleed vdd_bench 0 1k

* reference, 60 ps edges through 100 Ohm into a kit buffer
vref ref_source 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_high} {ref_period})
rref ref_source ref_drive 100
xbuf_ref ref ref_drive vdd_bench 0 sg13g2_buf_1

* static controls, each through 100 Ohm into the core's own buffers
vhigh logic_high 0 {vdd}
{statics}

* one comparator decision in lock
vcmp_clk cmp_clk_source 0 pulse(0 {vdd} {compare_at} 60p 60p 5n 1)
rcmp_clk cmp_clk_source cmp_clk 100

* modulator in Icarus, clocked by fb, with 0.5 ns for the logic's clock tree and flops
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=60p t_fall=60p
.model modulator d_cosim simulation="ivlng" sim_args=["mash11_cosim.vvp"] delay=0.5n
.model either d_or rise_delay=1p fall_delay=1p
afb [fb] [fb_logic] to_logic
vreset reset_source 0 pwl(0 0 1n 0 1.06n {vdd})
areset [reset_source] [reset_n] to_logic
* The modulator resets its word to ratio 16, and the chain registers the word at each fb edge. One
* clock after the reset, as the sequencer gives before it lets fb through, puts the word in place
* before the first fb edge, so the first divider period already runs near 28. fb may start high,
* so it passes only from 3 ns on.
.model both d_and rise_delay=1p fall_delay=1p
vprime prime_source 0 pwl(0 0 1.5n 0 1.56n {vdd} 2.5n {vdd} 2.56n 0)
aprime [prime_source] [prime] to_logic
vpass pass_source 0 pwl(0 0 3n 0 3.06n {vdd})
apass [pass_source] [pass] to_logic
agate [fb_logic pass] fb_passed both
aclock [fb_passed prime] mash_clock either
aone one pullup_one
azero zero pulldown_zero
.model pullup_one d_pullup
.model pulldown_zero d_pulldown
amash [mash_clock reset_n {dither} {word_bits}] [p3_logic p2_logic p1_logic p0_logic] modulator
aword [p3_logic p2_logic p1_logic p0_logic] [p3_source p2_source p1_source p0_source] to_analog
rp0 p0_source p0 100
rp1 p1_source p1 100
rp2 p2_source p2 100
rp3 p3_source p3 100

xcore ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode band0 band1 band2 band3 p0 p1 p2 p3
+ sync tap0 tap1 cmp_clk out_en clk_out fb cmp_out vctrl vdd 0 oro_spread_core
* estimated loads: the clock tree input on the output, logic inputs on fb and cmp_out
cclk_out clk_out 0 100f
xload_fb fb 0 cparasitic c=5f
xload_cmp cmp_out 0 cparasitic c=5f

.ic v(vctrl)={vctrl} v(xcore.xloop.xfilter.c1top)={vctrl} v(xcore.xtank.tankp)={kick_p} v(xcore.xtank.tankn)={kick_n}
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ref) v(fb) v(xcore.fb_div) v(vctrl) v(xcore.xloop.xfilter.c1top) i(vcore)
tran {first} {stop} 0 {step}
let fb_div = v(xcore.fb_div)
let c1top = v(xcore.xloop.xfilter.c1top)
let supply = i(vcore)
wrdata {data} v(ref) v(fb) fb_div v(vctrl) c1top supply
.endc
.end
"""


def compile_modulator(folder):
    vvp = Path(folder) / "mash11_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/mash11.sv"),
                           str(ROOT / "rtl/mash11_cosim.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise MeasureError("iverilog: " + done.stderr.strip())


def loop_deck(header, netlist, vdd, band, vctrl, ref_delay, stop, data):
    statics = bits(16, ["trim0", "trim1", "trim2", "trim3", "trim4"]) | bits(band, ["band0", "band1", "band2", "band3"])
    statics |= {"en": 1, "pump_en": 1, "force": 0, "preset": 0, "trim_mode": 0, "sync": 0, "tap0": 1, "tap1": 1, "out_en": 1}
    lines = [f"r{name} {'logic_high' if level else '0'} {name} 100" for name, level in statics.items()]
    integer = int(WORD)
    fraction = round((WORD - integer) * 2 ** 24)
    word_bits = [("one" if (integer >> k) & 1 else "zero") for k in range(4, -1, -1)]
    word_bits += [("one" if (fraction >> k) & 1 else "zero") for k in range(23, -1, -1)]
    body = LOOP.format(
        vdd=vdd, half=vdd / 2, ref_delay=ref_delay, ref_edge=REF_EDGE, ref_high=0.5 / REF_HZ - REF_EDGE,
        ref_period=1 / REF_HZ,
        statics="\n".join(lines), compare_at=ref_delay + COMPARE_CYCLE / REF_HZ + 2e-9, dither="one",
        word_bits=" ".join(word_bits), vctrl=f"{vctrl:.6f}", kick_p=vdd + KICK, kick_n=vdd - KICK,
        first=FIRST, step=STEP, stop=stop, data=data)
    return deck_start(f"closed loop, divide word {WORD}", header, netlist) + body


def run_loop(folder, header, netlist, vdd, band, vctrl, ref_delay, stop, name):
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    log = run_ngspice(loop_deck(header, netlist, vdd, band, vctrl, ref_delay, stop, data.name), folder, name,
                      timeout_s=6 * 3600)
    check_log(log, name)
    return data


def model_fits(folder, header, netlist, vdd, band, locked):
    """The sampled model's inputs measured at the run's band and locked control: the band's tuning
    runs, the control input and divider delay there, the detector and pump swept with the output held
    at the locked control, and the filter."""
    # model_bench imports this file, so it is imported only here
    import model_bench

    points = model_bench.control_points(vdd)
    with ThreadPoolExecutor(max_workers=5) as pool:
        tuning = pool.submit(model_bench.tuning_curve, header, netlist, folder, vdd, band)
        control = pool.submit(model_bench.control_run, header, netlist, folder, vdd, band, locked)
        sweeps = [pool.submit(model_bench.sweep_run, header, netlist, folder, vdd, branch, None, locked)
                  for branch in ("ref", "fb")]
        filter_parts = pool.submit(model_bench.filter_run, header, netlist, folder, vdd)
        controls, freqs = tuning.result()
        point = model_bench.control_point(control.result(), vdd, locked)
        phases, charges = model_bench.charge_table([sweep.result() for sweep in sweeps])
        r1, c1, c2_drawn = filter_parts.result()
    if list(controls) != points:
        raise MeasureError(f"band {band} was tuned at {list(controls)}, not at {points}")
    lock = {"target": TARGET_HZ, "band": band, "vctrl": locked} | {
        key: point[key] for key in ("capacitance", "leakage", "divider_delay")}
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd_v": vdd, "hold_v": locked,
            "tuning": {str(band): {"vctrl_v": list(controls), "frequency_hz": freqs.tolist()}},
            "lock_points": [lock], "charge_table": {"phase_s": phases.tolist(), "charge_c": charges.tolist()},
            "r1_ohm": r1, "c1_f": c1, "c2_drawn_f": c2_drawn, "vctrl_wires_f": VCTRL_WIRES,
            "divider_delay_s": point["divider_delay"]}


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def main():
    header, netlist, folder = signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    def log_line(text):
        print(f"# {text}", flush=True)

    band, vctrl = find_start(folder, header, netlist, vdd, log_line)
    log_line(f"corner {corner}: start in band {band} at vctrl {vctrl:.4f} V")
    figure("start_band", band)
    figure("start_vctrl_v", vctrl)
    after_search = cpu_seconds()

    # The first fb edge comes after the oscillator starts. A short run whose reference starts late
    # finds it, and the delay of the bench's reference buffer, and the reference is then placed ahead.
    # The phase error is placed and read at the detector's inputs: ref, and fb_div ahead of the
    # logic's buffer.
    compile_modulator(folder)
    early = loop_measure.read_run(run_loop(folder, header, netlist, vdd, band, vctrl, PROBE_REF, PROBE_STOP,
                                           "loop_start"), ["time", "v(ref)", "fb_div"])
    fb_edges = loop_measure.rising_edges(early["time"], early["fb_div"], vdd / 2)
    ref_edges = loop_measure.rising_edges(early["time"], early["v(ref)"], vdd / 2)
    if len(fb_edges) == 0 or len(ref_edges) != 1 or not 4e-9 < fb_edges[0] < PROBE_REF - 2e-9:
        raise MeasureError(f"first fb edges at {fb_edges} s and reference edges at {ref_edges} s: "
                           "the first fb edge must come after the modulator's first word and before the reference")
    buffer_delay = ref_edges[0] - (PROBE_REF + REF_EDGE / 2)
    ref_delay = fb_edges[0] - PHASE_ERROR - buffer_delay - REF_EDGE / 2
    after_start = cpu_seconds()

    data = run_loop(folder, header, netlist, vdd, band, vctrl, ref_delay, RUN, "loop")
    after_loop = cpu_seconds()

    table = loop_measure.read_run(data, ["time", "v(ref)", "v(fb)", "fb_div", "v(vctrl)", "c1top", "supply"])
    time = table["time"]
    ref = loop_measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = loop_measure.rising_edges(time, table["fb_div"], vdd / 2)
    period = loop_measure.reference_period(ref)
    fb = fb[fb > ref[0] - period / 2]
    errors = loop_measure.phase_errors(ref, fb, period)
    charge = loop_measure.filter_charge(time, table["v(vctrl)"], table["c1top"], C1, C2,
                                        max(time[0], ref[0] - period / 2), ref[10] - period / 2)
    windows = loop_measure.window_errors_ppm(fb, period)
    locked_from = fb[-65]

    figure("start_error_ns", errors[0] * 1e9)
    for index, error in enumerate(windows):
        figure(f"window{index}_error_ppm", error)
    figure("freq_error_ppm", abs(loop_measure.worst(windows)))
    figure("count_error", loop_measure.count_error(ref, fb))
    figure("first_charge_fc", charge * 1e15)
    figure("correction_sign", loop_measure.correction_sign(errors[:10], charge))
    figure("power_mw", loop_measure.mean_power(time, table["supply"], vdd, locked_from, fb[-1]) * 1e3)
    figure("final_vctrl_v", float(np.mean(table["v(vctrl)"][time > locked_from])))

    log_line("model beside the run: the blocks fitted at the run's band and locked control")
    inputs = model_fits(folder / "model", header, netlist, vdd, band,
                        loop_measure.period_mean(time, table["v(vctrl)"], ref[-LOCKED_CYCLES], ref[-1]))
    (folder / "model_inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")
    for name, value in full_agreement.compare(table, inputs, band, vdd).items():
        figure(f"model_{name}", value)
    after_model = cpu_seconds()

    figure("cpu_search_s", after_search, 4)
    figure("cpu_loop_s", after_loop - after_start, 4)
    figure("cpu_loop_s_per_ns", (after_loop - after_start) / (RUN * 1e9), 4)
    figure("cpu_model_s", after_model - after_loop, 4)
    figure("cpu_total_s", cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
