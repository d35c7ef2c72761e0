"""Decks of the loop bench's settling and transistor runs."""

import subprocess
from pathlib import Path

from loop_full import bits, deck_start
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
REF_HZ = 100e6
PERIOD = 1 / REF_HZ
WORD = 28.25
EDGE = 60e-12
# Largest time step of the settling run. No tank runs there, and the detector's edges set their own steps.
SETTLING_STEP = 250e-12
# The modulator and the bridges are XSPICE devices, and with any of them in a deck ngspice lowers trtol
# from 7 to 1 for the whole circuit. The whole core keeps 7, as the oscillator runs have it: its largest
# step of 7 ps then sets most steps, and the hold run takes about a quarter fewer. The settling run keeps
# 1, since its largest step is 250 ps and at 7 its last windows at tt read -70.7 against -38.8 ppm.
CORE_TOLERANCE = "set xtrtol=7\n"
# filter capacitors as drawn
C1, C2_DRAWN = 56e-12, 2.0e-12
# estimated wires on vctrl outside the oscillator: the pump output and the comparator input
VCTRL_WIRES = 30e-15

SUPPLIES = """
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
* The bench supply feeds only the bench's buffers, whose current sits at zero between edges, where
* the current tolerance stalls the time step. A bleed load keeps it away from zero.
rbench_bleed vdd_bench 0 1k
vhigh logic_high 0 {vdd}

* reference, 60 ps edges through 100 Ohm into a kit buffer
{ref_line}
rref ref_source ref_drive 100
xbuf_ref ref ref_drive vdd_bench 0 sg13g2_buf_1

* controls, each through 100 Ohm into the core's own buffers
{controls}

* comparator clock held low: no decision in these runs
rcmp_clk 0 cmp_clk 100
"""

MODULATOR = """
* modulator in Icarus, clocked by fb, with 0.5 ns for the logic's clock tree and flops
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=60p t_fall=60p
.model modulator d_cosim simulation="ivlng" sim_args=["mash11_cosim.vvp"] delay=0.5n
.model either d_or rise_delay=1p fall_delay=1p
.model both d_and rise_delay=1p fall_delay=1p
afb [fb] [fb_logic] to_logic
vreset reset_source 0 pwl(0 0 1n 0 1.06n {vdd})
areset [reset_source] [reset_n] to_logic
* After the reset the word is ratio 16. Priming clocks, before fb is let through, move the
* modulator along its pattern. fb passes only from a time at which it is low.
vprime prime_source 0 pwl({prime_pwl})
aprime [prime_source] [prime] to_logic
{pass_line}
apass [pass_source] [pass] to_logic
agate [fb_logic pass] fb_passed both
aclock [fb_passed prime] mash_clock either
aone one pullup_one
azero zero pulldown_zero
.model pullup_one d_pullup
.model pulldown_zero d_pulldown
* dither off, so the pattern at 28.25 repeats and a run can start at a known point of it
amash [mash_clock reset_n zero {word_bits}] [p3_logic p2_logic p1_logic p0_logic] modulator
aword [p3_logic p2_logic p1_logic p0_logic] [p3_source p2_source p1_source p0_source] to_analog
rp0 p0_source p0 100
rp1 p1_source p1 100
rp2 p2_source p2 100
rp3 p3_source p3 100
"""

BEHAVIOURAL_TANK = """
* oscillator's control input as measured at the lock point
cinput vctrl 0 {capacitance}
iinput vctrl 0 {leakage}
* bias outputs of the oscillator, divider and output buffer into estimated input diodes
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.5u
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=1u l=0.5u
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.5u

* Oscillator and divider: a d_osc at the measured f(vctrl) of the band over the ratio, in GHz. Its
* phase is the oscillator's phase over the ratio, so a period whose ratio holds still from edge to
* edge is exactly that many oscillator cycles. The word register takes the modulator's word at the
* edge that starts a period, as the transistor chain's does, and the ratio changes there and only
* there. The edge then reaches fb_div through a delay that, with the bridge and buffer behind it,
* makes up the measured delay from tank to fb_div.
bratio ratio 0 v=16+v(q0)+2*v(q1)+4*v(q2)+8*v(q3)
bdivided divided 0 v=({curve})/v(ratio)*1e-9
.model divided_clock d_osc cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=190
+ rise_delay=1e-12 fall_delay=1e-12
adivided divided count_edge divided_clock
.model word_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
ar0 p0_logic count_edge nset nreset q0_logic nq0 word_flop
ar1 p1_logic count_edge nset nreset q1_logic nq1 word_flop
ar2 p2_logic count_edge nset nreset q2_logic nq2 word_flop
ar3 p3_logic count_edge nset nreset q3_logic nq3 word_flop
anset nset pulldown_zero
anreset nreset pulldown_zero
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
aratio [q0_logic q1_logic q2_logic q3_logic] [q0 q1 q2 q3] to_level
.model divider_delay d_buffer rise_delay={counter_delay} fall_delay={counter_delay}
adelay count_edge fb_count divider_delay
afb_count [fb_count] [fb_count_source] to_analog
rfb_count fb_count_source fb_count_drive 100
xbuf_fb_count fb_div fb_count_drive vdd 0 sg13g2_buf_1
"""

# calibration of the bridge and buffer: a steady 100 MHz digital clock through the same path and an
# estimated copy of fb_div's load (the detector's input, the logic buffer and the route)
CALIBRATION = """
.model calibration_clock d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
vcal_control cal_control 0 0
acal_clock cal_control cal_clock calibration_clock
acal [cal_clock] [cal_source] to_analog
rcal cal_source cal_drive 100
xbuf_cal cal_out cal_drive vdd 0 sg13g2_buf_1
xload_cal_logic cal_logic cal_out vdd 0 sg13g2_buf_1
xload_cal_pfd cal_pfd cal_out vdd 0 sg13g2_buf_1
xw_cal cal_out 0 cparasitic c=11f
"""

LOOP_PART = """
xloop ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode band0 band1 band2 band3
+ p0 p1 p2 p3 sync tap0 tap1 cmp_clk out_en fb_div fb cmp_out vctrl
+ band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b ib_vco ib_div ib_buf
+ vdd 0 oro_spread_core_loop
* estimated loads: logic inputs on fb and cmp_out
xload_fb fb 0 cparasitic c=5f
xload_cmp cmp_out 0 cparasitic c=5f
"""

WHOLE_CORE = """
xcore ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode band0 band1 band2 band3 p0 p1 p2 p3
+ sync tap0 tap1 cmp_clk out_en clk_out fb cmp_out vctrl vdd 0 oro_spread_core
* estimated loads: the clock tree input on the output, logic inputs on fb and cmp_out
cclk_out clk_out 0 100f
xload_fb fb 0 cparasitic c=5f
xload_cmp cmp_out 0 cparasitic c=5f
"""

CONTROL = """
* KLU: 1.25 to 1.5 times faster here, and the tuning point at tt, vmid read within 0.5 ppm of the default solver's
.options method=trap klu
.control
set num_threads=1
{tolerance}set wr_vecnames
set wr_singlescale
save {saves}
{run}
{lets}
wrdata {data} {columns}
.endc
.end
"""


def edge_points(times_levels, vdd, start_level=0, begin=0.0):
    """Corners of a logic level that changes at the given mid-edge times, 60 ps edges."""
    points = [(begin, start_level * vdd)]
    level = start_level
    for time, new in times_levels:
        if new == level:
            continue
        if time - EDGE / 2 <= points[-1][0]:
            raise MeasureError(f"logic edges at {time:.4g} s come too close")
        points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, new * vdd)]
        level = new
    return points


def edge_pwl(times_levels, vdd, start_level=0):
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in edge_points(times_levels, vdd, start_level))


def shifted_pwl(times_levels, vdd, start_level=0, scaled=False):
    """The same level as a B-source expression, its times counted in ns from the voltage of node shift,
    and with scaled, stretched by the voltage of node scale about that time."""
    begin = min(time for time, _ in times_levels) - 1e-9
    points = edge_points(times_levels, vdd, start_level, begin)
    # pwl() in a B-source carries its last slope on past its last point, so the level is held flat there
    points.append((points[-1][0] + 1e-6, points[-1][1]))
    since = "(time*1e9-v(shift))/v(scale)" if scaled else "time*1e9-v(shift)"
    return f"v = pwl({since}, " + ", ".join(f"{time * 1e9:.6f}, {value:.4g}" for time, value in points) + ")"


def reference_changes(rises):
    """The reference as rising edges at the given times, each high for half a period."""
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + PERIOD / 2, 0)]
    return changes


def reference_pwl(rises, vdd):
    return edge_pwl(reference_changes(rises), vdd)


def prime_pwl(count, vdd, start=1.5e-9):
    changes = []
    for index in range(count):
        changes += [(start + index * 1e-9, 1), (start + index * 1e-9 + 0.5e-9, 0)]
    return edge_pwl(changes, vdd) if changes else "0 0"


def word_bits(word=WORD):
    integer = int(word)
    fraction = round((word - integer) * 2 ** 24)
    names = [("one" if (integer >> k) & 1 else "zero") for k in range(4, -1, -1)]
    names += [("one" if (fraction >> k) & 1 else "zero") for k in range(23, -1, -1)]
    return " ".join(names)


def controls(vdd, band, dynamic):
    """Static controls as resistors to a rail, and dynamic ones as PWL sources, each through 100 Ohm."""
    levels = bits(16, ["trim0", "trim1", "trim2", "trim3", "trim4"]) | bits(band, ["band0", "band1", "band2", "band3"])
    levels |= {"en": 1, "pump_en": 1, "force": 0, "preset": 0, "trim_mode": 0, "sync": 0, "tap0": 1, "tap1": 1,
               "out_en": 1}
    lines = []
    for name, level in levels.items():
        if name in dynamic:
            # a PWL source, or a B-source whose times move with node shift
            source = dynamic[name]
            if source.startswith("v ="):
                lines.append(f"b{name} {name}_source 0 {source}")
            else:
                lines.append(f"v{name} {name}_source 0 pwl({source})")
            lines.append(f"r{name} {name}_source {name} 100")
        else:
            lines.append(f"r{name} {'logic_high' if level else '0'} {name} 100")
    return "\n".join(lines)


def modulator(vdd, primes, pass_line):
    return MODULATOR.format(half=vdd / 2, vdd=vdd, prime_pwl=prime_pwl(primes, vdd), pass_line=pass_line,
                            word_bits=word_bits())


def compile_modulator(folder):
    image = Path(folder) / "mash11_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "mash11_cosim", "-o", str(image), str(ROOT / "rtl/mash11.sv"),
                           str(ROOT / "rtl/mash11_cosim.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError("iverilog: " + done.stderr.strip())


def settling_deck(header, netlist, vdd, band, rises, stop, data, tank, primes=1, pass_at=3e-9):
    """Bias, detector, pump, filter and comparator on transistors with the behavioural tank."""
    body = SUPPLIES.format(vdd=vdd, ref_line=f"vref ref_source 0 pwl({reference_pwl(rises, vdd)})",
                           controls=controls(vdd, band, {}))
    body += modulator(vdd, primes, f"vpass pass_source 0 pwl(0 0 {pass_at} 0 {pass_at + EDGE} {vdd})") + LOOP_PART
    body += BEHAVIOURAL_TANK.format(capacitance=tank["capacitance"], leakage=tank["leakage"],
                                    counter_delay=tank["counter_delay"], curve=tank["curve"].expression("v(vctrl)"))
    body += CALIBRATION
    body += f".ic v(vctrl)={tank['vctrl']:.6f} v(xloop.xfilter.c1top)={tank['vctrl']:.6f}\n"
    columns = {"v(ref)": "v(ref)", "v(fb)": "v(fb)", "v(fb_div)": "v(fb_div)", "v(vctrl)": "v(vctrl)",
               "c1top": "v(xloop.xfilter.c1top)", "v(cal_out)": "v(cal_out)"}
    body += CONTROL.format(
        tolerance="", saves=" ".join(columns.values()), run=f"tran 1e-12 {stop} 0 {SETTLING_STEP}",
        lets="\n".join(f"let {name} = {value}" for name, value in columns.items() if not name.startswith("v(")),
        data=data, columns=" ".join(columns))
    return deck_start(f"loop settling run, divide word {WORD}, band {band}", header, netlist) + body


# Past the first fb edge after the restart the run pauses. The second edge is then the first one plus
# that period's cycles of the tank, timed over the tank's cycles since the restart, and the reference,
# the release and the modulator's gate move with node shift to meet it.
PLACEMENT = """stop when time > {pause}
tran {first} {stop} 0 {step}
meas tran restart_fb when v(fb)={half} rise=1 from={sync_off}
meas tran tank_from when v(xcore.xtank.tankp)=v(xcore.xtank.tankn) rise=1 from={window}
meas tran tank_to when v(xcore.xtank.tankp)=v(xcore.xtank.tankn) rise={rises} from={window}
let anchor_ns = (restart_fb + {ratio} * (tank_to - tank_from) / {cycles}) * 1e9
echo "anchor_ns = $&anchor_ns"
alter vshift dc = $&anchor_ns
{scaling}delete all
resume"""

# A run started at the preset rather than at a calibrated control stretches the reference from the
# anchor on to the tank's own frequency over the read window before the pause, so that the loop starts
# in lock at that frequency. The word stays, and with it the ratio.
SCALING = """meas tran scale_from when v(xcore.xtank.tankp)=v(xcore.xtank.tankn) rise=1 from={read_from}
meas tran scale_to when v(xcore.xtank.tankp)=v(xcore.xtank.tankn) rise={read_rises} from={read_from}
let ref_scale = {target} * (scale_to - scale_from) / {read_periods}
echo "ref_scale = $&ref_scale"
alter vscale dc = $&ref_scale
"""


def transistor_deck(header, netlist, vdd, band, stop, data, start, timing, primes):
    """The whole transistor core from the settling run's end state, with a pre-roll and a sync restart.

    The reference, the release of force and the modulator's gate on fb are placed in time from the
    anchor, the second fb edge after the restart, which node shift holds in ns."""
    anchor = timing["anchor"]
    release = -timing["release_ahead"]
    dynamic = {
        "pump_en": edge_pwl([(timing["pump_on"], 1)], vdd),
        "force": shifted_pwl([(release, 0)], vdd, start_level=1),
        "sync": edge_pwl([(timing["sync_off"], 0)], vdd, start_level=1),
    }
    ref_line = f"bref ref_source 0 {shifted_pwl(reference_changes(timing['rises']), vdd, scaled=True)}"
    body = SUPPLIES.format(vdd=vdd, ref_line=ref_line, controls=controls(vdd, band, dynamic))
    body += f"vshift shift 0 {anchor * 1e9:.6f}\n"
    body += "vscale scale 0 1\n"
    body += modulator(vdd, primes, f"bpass pass_source 0 {shifted_pwl([(release + EDGE / 2, 1)], vdd)}")
    body += WHOLE_CORE
    # the oscillator's nodes as at a peak of the coil's current in the oscillator measurement
    snapshot = start["snapshot"]
    states = [f"v(vctrl)={start['vctrl'] + snapshot['vctrl_ripple']:.6f}",
              f"v(xcore.xloop.xfilter.c1top)={start['c1top']:.6f}", f"v(xcore.xtank.tankp)={snapshot['tankp']:.6f}", f"v(xcore.xtank.tankn)={snapshot['tankn']:.6f}",
              f"v(xcore.xtank.xvco.tailgate)={snapshot['tailgate']:.6f}"]
    states += [f"v(xcore.xtank.xvco.{gate})={value:.6f}"
               for gate, value in zip(start["gate_names"], snapshot["gates"])]
    body += ".ic " + "\n+ ".join(" ".join(states[index:index + 3]) for index in range(0, len(states), 3)) + "\n"
    columns = {"v(ref)": "v(ref)", "v(fb)": "v(fb)", "fb_div": "v(xcore.fb_div)", "v(vctrl)": "v(vctrl)",
               "c1top": "v(xcore.xloop.xfilter.c1top)", "supply": "i(vcore)",
               "tank": "v(xcore.xtank.tankp) - v(xcore.xtank.tankn)"}
    saves = ("v(ref) v(fb) v(xcore.fb_div) v(vctrl) v(xcore.xloop.xfilter.c1top) i(vcore) v(xcore.xtank.tankp) "
             "v(xcore.xtank.tankn)")
    if stop > timing["pause"]:
        scaling = ""
        if timing.get("scale_read"):
            read_from, periods = timing["scale_read"]
            if not read_from + periods / (WORD * REF_HZ) * 1.1 < timing["pause"]:
                raise MeasureError(f"{periods} tank periods from {read_from:.4g} s do not end before the pause")
            scaling = SCALING.format(read_from=read_from, read_rises=periods + 1, read_periods=periods,
                                     target=WORD * REF_HZ)
        run = PLACEMENT.format(pause=timing["pause"], first=1e-12, stop=stop, step=7e-12, half=vdd / 2,
                               sync_off=timing["sync_off"], window=timing["window"], rises=timing["cycles"] + 1,
                               cycles=timing["cycles"], ratio=timing["ratio"], scaling=scaling)
    else:
        run = f"tran 1e-12 {stop} 0 7e-12"
    body += CONTROL.format(
        tolerance=CORE_TOLERANCE, saves=saves, run=run,
        lets="\n".join(f"let {name} = {value}" for name, value in columns.items() if not name.startswith("v(")),
        data=data, columns=" ".join(columns))
    return deck_start(f"loop transistor run, divide word {WORD}, band {band}", header, netlist) + body
