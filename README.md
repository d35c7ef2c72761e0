# oro-spread

oro-spread is a 2.8 GHz spread-spectrum fractional-N clock generator IP for the main
clock of a system on chip, in IHP SG13G2 1.2 V CMOS (1.14 to 1.26 V, -40 to 125 C). A
100 MHz reference is multiplied by 27.3 to 28.7. A MASH 1-1 modulator drives a
four-cell 2/3 divider chain, and the loop is closed through a phase-frequency detector
with no reset path and a switched-current pump that stays linear through zero, so the
modulator's phase steps of up to a nanosecond reach the filter without a dead zone or a
gain inversion.

```
 ref 100 MHz --> pfd --up/dn--> pump --icp--> filter --vctrl--> vco + 4-bit bank <--> coil (pi model)
                  ^              ^ trim                 |            |  tank
                  | fb           | iref                 |            +--> outbuf --> clk_out
                  |              |                      v            |
              divider 16-31 <----+--- bias         comparator        |
              CML + 3 TSPC  <------------------------------------------+
                  ^ p[3:0] (fb domain)                  | cmp
                  |                                     v
              controller (SystemVerilog): registers, sequencer, trim, band search,
              lock detect on ref; MASH 1-1 and triangle on fb
```

## Results

Every figure below comes from the schematic (kit devices with junction areas and
estimated wire loads), and the rows marked "model" come from the loop model fitted to
the schematic blocks of that corner by the model bench. Nothing is drawn yet, so no
figure comes from an extracted layout. tt is
1.2 V and 27 C, slow is ss, 1.14 V, 125 C with wcs passives and coil Q 10, fast is ff,
1.26 V, -40 C with bcs passives and coil Q 12. A row run at a crossing of process,
supply and temperature stands on a line of its own, under the corner whose process it
uses.

Every figure in the table comes from one run: `.ci/run` on a fresh clone at commit
920bbe0, with an empty HOME, whose circuits and benches are those of the present commit.
The controller's logic changed after it (the trim at the lock point, the fault stops and
the reference watchdog), so its lock time rows are of the earlier sequence; the logic
bench's figures on the present logic are given below. Later commits otherwise change
documents and open items. The table is written by `doc/results.py` from that run's
`values.csv`.

<!-- results table: written by doc/results.py from a values.csv -->
| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| lowest covered frequency (GHz) | at most 2.73 | 2.5632 | 2.4757 | 2.6577 | vco |
| highest covered frequency (GHz) | at least 2.87 | 3.0398 | 2.9321 | 3.1445 | vco |
| smallest band overlap, share of step (%) | at least 20 | 247.6 | 173.3 | 323.2 | vco |
| largest band step (MHz) | at most 33 | 29.68 | 30.00 | 28.56 | vco |
| oscillator start-up, lowest band (ns) | at most 25 | 11.48 | 15.12 | 9.00 | vco |
| detector and pump linearity over +-1 ns (%) | at most 5 | 0.46 | 0.48 | 0.51 | pfdcp |
| slope at zero over slope over +-1 ns | 0.8 to 1.25 | 0.979 | 1.014 | 1.012 | pfdcp |
| inversion steps over +-2 pi | at most 0 | 0 | **1 (unmet)** | 0 | pfdcp |
| frequency detection at +-10 % | at least 0.25 | 0.498 | 0.497 | 0.500 | pfdcp |
| reference spur, untrimmed (dBc) | at most -40 | -80.2 | -79.4 | -81.2 | pfdcp |
| bias start after a 1 us supply ramp (us) | at most 2 | 1.17 | 1.27 | 1.09 | bias |
| bias start, ss, 1.14 V, -40 C (us) | at most 2 | - | 1.68 | - | bias |
| bias start, ff, 1.14 V, 125 C (us) | at most 2 | - | - | 1.09 | bias |
| bias compliance over 0.3 to 0.9 V (%) | at most 10 | 2.80 | 4.55 | 2.83 | bias |
| detector bias current (uA) | 6 to 15 | 10.10 | 8.57 | 11.92 | bias |
| pump bias current (uA) | 6 to 15 | 10.10 | 8.57 | 11.92 | bias |
| oscillator bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| divider bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| comparator bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| output buffer bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| bias block power (mW) | 0.1 to 0.35 | 0.200 | 0.188 | 0.226 | bias |
| filter preset settling (us) | at most 2 | 1.46 | 1.73 | 1.21 | filter |
| filter leakage into C1 (nA) | at most 1 | 0.050 | 0.275 | 0.126 | filter |
| output duty at 2.87 GHz into 100 fF (%) | 45 to 55 | 50.2 | 50.9 | 49.5 | buffer |
| output duty at 3.03 GHz, 0.2 V a side, ss, 1.14 V, -40 C (%) | 45 to 55 | - | 50.4 | - | buffer |
| output duty, ff, 1.14 V, 125 C (%) | 45 to 55 | - | - | 49.4 | buffer |
| output periods missing or extra | 0 | 0 | 0 | 0 | buffer |
| output periods missing or extra at 3.03 GHz, ss, 1.14 V, -40 C | 0 | - | 0 | - | buffer |
| output buffer power (mW) | 1 to 3.2 | 2.18 | 2.02 | 2.31 | buffer |
| output buffer current when disabled (uA) | 2 to 30 | 6.7 | 7.2 | 7.4 | buffer |
| output buffer input capacitance (fF) | 8 to 30 | 16.4 | 17.0 | 15.6 | buffer |
| divider periods counted wrong, ratio changed every period, at 1.1 times the top and 0.9 times the bottom frequency | 0 | 0 | 0 | 0 | divider |
| divider tail margin, Vds less Vdsat, worst of both runs (mV) | at least 50 | 81.4 | **-10.9 (unmet)** | 120.5 | divider |
| shortest fb high time (ns) | at least 3 | 5.36 | 5.54 | 5.20 | divider |
| modulator ratio errors in ngspice (d_cosim) | 0 | 0 | 0 | 0 | cosim |
| modulator word delay in ngspice (ns) | at most 1.5 | 0.71 | 0.75 | 0.68 | cosim |
| comparator wrong decisions at 2 mV | 0 | 0 | 0 | 0 | comparator |
| comparator decision time (ns) | at most 2 | 0.50 | 0.91 | 0.34 | comparator |
| comparator kickback into vctrl (fC) | at most 1 | 0.53 | 0.52 | 0.71 | comparator |
| comparator kickback into tcap (fC) | at most 1 | 0.43 | 0.35 | 0.59 | comparator |
| comparator power (uW) | 40 to 200 | 87 | 81 | 97 | comparator |
| model: divider headroom over the highest oscillator frequency (%) | at least 10 | 14 | 14 | 14 | model |
| model: lowest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz) | at least 0.7 | 0.984 | 0.924 | 1.029 | model |
| model: highest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz) | at most 1.4 | 1.111 | 1.023 | 1.152 | model |
| model: worst closed-loop peaking (dB) | at most 2 | 1.36 | 1.23 | 1.58 | model |
| model: random jitter, 10 kHz to 50 MHz, an estimate (ps rms) | at most 3 | 0.73 | 0.83 | 0.63 | model |
| model, controller in Icarus: power-up to lock, worst of words 27.3, 28.0 and 28.7 (us) | at most 40 | 30.38 | 30.73 | 30.38 | model |
| model, controller in Icarus: spread deviation, peak to peak (MHz) | at least 13.3 | 14.41 | 14.38 | 14.43 | model |
| model, controller in Icarus: spread deviation, peak to peak (MHz) | at most 14.7 | 14.41 | 14.38 | 14.43 | model |
| model, controller in Icarus: spread rate (kHz) | 29.925 to 33.075 | 31.51 | 31.53 | 31.51 | model |
| model, controller in Icarus: spectral peak lowered by the spread, 1 MHz resolution bandwidth (dB, stretch) | at least 10 | 11.1 | 11.1 | 11.1 | model |
| model: highest line of the output phase at words 28 + 2^-9 and 28 + 2^-12, dither on, fref/16384 bins (dBc, stretch) | at most -45 | -45.0 | **-37.2 (unmet)** | **-40.4 (unmet)** | model |
| controller cases failed around the plants of tt, slow and fast (run once) | at most 0 | 0 | - | - | logic |
| controller outputs unknown after reset (run once) | at most 0 | 0 | - | - | logic |
| loop, settling run: worst of the last four 16-cycle windows (ppm) | at most 50 | 28.9 | 31.1 | 31.3 | loop |
| loop, transistor hold: worst of four 16-cycle windows (ppm) | at most 50 | 48.8 | - | - | loop |
| loop, transistor step: count error over ten cycles | 0 | 0 | 0 | 0 | loop |
| loop, transistor step: sign of the correction | at least 1 | 1 | 1 | 1 | loop |
| loop, transistor step: supply power (mW) | at most 22 | 7.66 | - | - | loop |
| loop: model against the settling run and the step run, largest difference, share of the step (%) | at most 20 | 6.7 | 10.6 | 7.6 | loop |
<!-- end of results table -->

The loop rows come from the loop bench's two runs at each corner (see the datasheet).
The settling run closes the loop from the preset with a 0.25 ns phase error, with the
bias, detector, pump, filter and comparator on transistors and an oscillator and
divider fitted to the bench's own oscillator runs at that corner. Its figure is the
worst of the last four 16-cycle windows after 2 us. The transistor runs start the whole
transistor deck from the settling run's end state. At tt one of them holds lock for
four 16-cycle windows, whose worst is the typical lock row, and at every corner another
counts ten cycles after a 0.25 ns step of the reference, which gives the count, the
sign of the correction and the power. The model agreement row compares the sampled
model, built from the same bench's block runs, with both runs at the detector's inputs.

The typical lock row is met with little room: 48.8 ppm (windows -34.9, -48.8, -35.5
and -18.1 ppm), against 40.0 ppm in the run before the oscillator measurement went from
five coarse tuning points to three (the two local points about the lock point are
unchanged). The windows show the same start transient as before, a little larger.

The loop bench's oscillator measurement reads three coarse points, at vmid and the
window's edges, and two local points either side of the lock point, all from 150 ns on
(the local points at tt from 300 ns). The vco and model benches make each band's tuning
runs once a sign-off run, and the model and loop benches the detector-and-pump sweep and
the filter run, through a shared folder keyed by the circuit each run simulates
(`benches/shared_runs.py`). The ngspice runs of a sign-off run take run slots, as many
at once as the machine has processors, the typical loop bench's first, then the other
loop benches' and then the rest (`benches/run_slots.py`), and the typical loop's
settling and hold runs have a processor of their own. In the clean-clone CI run at
0d5915a the loop bench took 80 minutes of wall time at tt (7240 s of processor time:
the oscillator 15 minutes, the settling run 13 and the hold and step runs 52), 58 at
slow (3769 s) and 63 at fast (4592 s), against the 50 and 15 minutes of processor time
aimed at. The hold run alone is 806 ns of the whole deck, which ran at about 3.8 s of
processor time a nanosecond beside the other benches against 2.9 s on a quiet machine.

`make loop-full` runs the whole transistor loop from a phase error at tt, outside CI.
It searched its own band (6 at a preset 0.661 V; the loop bench's longer oscillator runs
chose band 5) and ran 2.4 us of the whole transistor deck from a 0.25 ns phase error,
on the present schematics (a clone at d7cae8d), beside the clean-clone CI runs. It locked: the last four
16-cycle windows read -6.1, -4.2, -2.9 and -2.5 ppm (worst 6.1 ppm), the ten cycles
after the start counted right with the right sign (58 fC), and the core drew 7.66 mW.
It took 10250 s of processor time (9849 s for the loop run, 4.1 s a nanosecond beside
the CI runs). Its phase settles to about +45 ps (fb late), against about +28 ps at the
end of the settling run. The sampled model, with the model bench's tt fits from the CI
run at 0d5915a and the run's own divider periods (`benches/loop/full_agreement.py`),
starts with it (345 against 359 ps at cycle 10) but falls faster, undershoots further
(-158 against -61 ps at cycle 80) and ends some 90 ps early: its largest difference is 39 % of the step (cycle 96 of
240), against the 6.7 % of the model agreement row, which compares the model with the
loop bench's settling and step runs. The cause is not found yet (`signoff/pending`).

The model rows come from the `model` bench, which measures the blocks of its corner
and fits the sampled loop model at 2.73, 2.80 and 2.87 GHz (see the datasheet). The
bandwidth and peaking use each lock point's Kvco and control input capacitance, with
the drawn C2 of 2.0 pF, so the total C2 is 3.27 to 3.55 pF rather than the planned
2.4 pF; a 1.0 pF drawn C2 made the tt hold run miss its row (see `doc/failures.rst`).
The random jitter is an estimate from `.noise` of the pump, R1, detector and divider
and from the oscillator's impulse sensitivity, each through its own loop transfer,
since ngspice has no periodic noise analysis; no noiseless transient is read as
jitter. The modulator's quantisation jitter through the loop is printed beside it
(0.74 ps at tt, 0.60 ps at slow and 0.90 ps at fast for word 28.25) and is not part of
it. `doc/phase_noise.png` shows the estimate by source at tt (made by
`doc/plots/phase_noise.py` from the model bench's `phase_noise_2.80.csv` of the
clean-clone CI run at 0d5915a).

The lock time and spread rows come from the controller's RTL in Icarus, closed around
the plant (`model/plant.py`) that the model bench fits at its own corner: power-up to
the locked flag at words 27.3, 28.0 and 28.7, worst of the three, and the spread's
deviation and rate read from the plant's output frequency over two triangle periods.
The lock time counts from the release of reset and holds the 3 us bias wait, the trim
and the band search. The `logic` bench runs the controller's reset test and its fourteen
closed-loop cases around the committed plant cases of all three corners
(`tests/cases/model_*.json`, written by `tests/cases/make_model_case.py` from the model
bench's fits of runs at commit 68a29bb). The controller now trims the pump at the lock point after a first acquire, stops in
FAILED with lock_fail after an acquire of 16 windows or a third loss within 1 ms, holds
override writes while the trim or the search runs, and has a reference watchdog on fb.
Those commits came after the CI run above, so its lock time rows are of the earlier
sequence. The logic bench on the present logic (`signoff sim signoff/oro_spread.toml
logic`) passes all 42 cases at the three corners' plants with no unknown output after
reset, and locks after power-up in 31.56 us at tt, 31.91 us at slow and 31.56 us at fast
(model, controller in Icarus). The planted logic fault is still caught there (42 cases
failed, one unknown output). The new cases that try the watchdog, the time-out and the
override rules around the plant are not built yet; their Icarus unit benches try them.
`doc/spread_profile.png` shows the spread at tt
(made by `doc/plots/spread_profile.py` from the logic bench's `spread_profile.csv`), and
`doc/spread_spectrum.png` the output spectrum in 1 MHz with the spread on and off (made
by `doc/plots/spread_spectrum.py` from the logic bench's `spread_spectrum_on.csv` and
`spread_spectrum_off.csv`).

The reference spur above is the detector and pump's own ripple at zero error with the
filter and the oscillator's control input, before trim and on the schematic; the row
is meant for the extracted, trimmed pair, which is not drawn yet. The detector's one
inversion step at slow and the divider's tail margin at slow are unmet after several
recorded attempts, and stay in `signoff/pending` with their best figures.

The pump trim (`rtl/trim.sv`) runs in d_cosim with the transistor detector, pump,
comparator and bias in the `trim` bench, which is not part of CI because a run costs
14 to 15 minutes of processor time and the mismatch row asks for ten of them
(`make trim` runs it at tt). Its schematic runs gave a static error after trim of
70.2 ps at tt, 128.3 ps at slow and 45.7 ps at fast, all at the top of the control
window, against -6.5 to +0.4 ps at vmid, so static_error is unmet and stays in
`signoff/pending` with static_error_mismatch. The flow rows are not built yet and stay
there too, each with its reason.

Revisions of the detector, pump, comparator and divider were tried and are not in the
design, because none has run through its benches at every corner; each is a note in
`doc/failures.rst` with its figures. A revised pump (wider up cascode bias diode, longer
down cascode bias diode, dump follower loads sized to each end of the window) moved
the net charge at zero error at code 16 by 0.19, 0.22 and 0.26 fC a cycle over the
control window at tt, slow and fast, against 1.6 fC before (scratch runs with the
output held, schematic). A detector that also clears its arm while one side waits alone
kept edges to +9.5 ns at slow but still lost them at +9.8 and +9.9 ns (scratch run). A
comparator with its window stages held on their own taps decided wrong at tt, and a
constant-swing tail bias for the divider reached 5.2 mV of margin at slow with right
counts. The static error bench for this configuration is not built.

The fractional spur row is the highest line of the sampled model's output phase at
words 28 + 2^-9 and 28 + 2^-12 with the modulator's dither on, in the band and lock
point of 2.80 GHz with the measured detector-and-pump table, from 16384 divider edges
(`model/spur.py`). It reads -45.0 dBc at tt, -37.2 dBc at slow and -40.4 dBc at fast
against the stretch row's -45, so it is open.

Plots: the tuning curves of the 16 bands at tt with the divider and output buffer on
the tank (`doc/tuning_curves.png`, made by `doc/plots/tuning_curves.py` from the `vco`
bench's table), the lock transient of the whole transistor loop from `make loop-full`
beside the loop bench's settling run at tt (`doc/lock_transient.png`, made by
`doc/plots/lock_transient.py` from the two runs' data; the two lock in different bands),
the spread profile (`doc/spread_profile.png`), the
output spectrum with the spread on and off (`doc/spread_spectrum.png`) and the phase
noise estimate by source (`doc/phase_noise.png`).

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make loop` | makes a virtual environment under `build/venv` (first on the path of every recipe and bench, so a system Python that refuses pip serves), installs the Python packages into it, builds the Icarus images of the modulator and the trim, and runs the main job: the closed transistor loop at the typical corner (`signoff sim signoff/oro_spread.toml loop --corner tt`) |
| `make test` | the same set-up, then the project's tests (pytest, the Icarus benches of the modulator and the trim) and `signoff run` on every configuration in `signoff/`, and prints the open items |

`.ci/run` calls `make test`. On a fresh clone at commit 920bbe0 on this 8-core machine,
with an empty HOME, it took 4666 s (78 minutes) and ended SIGNOFF OPEN, with 408 tests passed
beside the spec check. That is above the 30 minutes CI aims at, and the typical loop
bench's chain sets it.
A single bench at one corner runs with
`signoff sim signoff/oro_spread.toml BENCH --corner tt`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at the tt, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`. |
| ngspice 45 | every circuit bench, with the kit's OSDI models and XSPICE `d_cosim` |
| Icarus Verilog 13 | the controller's benches, and the modulator and the trim inside ngspice (`ivlng`) |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, corners and the standard cells at logic boundaries |
| Python 3 with numpy and pytest (matplotlib for plots) | command benches, measurements and their tests |
| cocotb 2.1 | the controller's bench around the loop model, in Icarus |

## Repository

| Folder | Contents |
|---|---|
| `model/` | the sampled loop model: the linear loop with its noise transfers (`loop.py`), the cycle-by-cycle model with the modulator (`sampled.py`), and the plant that the controller's bench closes its loops around (`plant.py`) |
| `spice/` | one block a file: `pfd`, `pump`, `filter`, `vco`, `coil` (pi model, outside the drawn blocks), `divider`, `bias`, `comparator`, `outbuf`, and `oro_spread_core.spice`, which joins them for the loop decks |
| `benches/` | ngspice decks and command benches, one a block, the loop bench, the runs shared between benches (`shared_runs.py`), the run slots that order the ngspice runs of a sign-off run (`run_slots.py`), and `behav/` (a behavioural loop used as a test aid, never part of the product) |
| `rtl/` | SystemVerilog of the controller, one module a file (`oro_spread_ctrl` is the top), and the make file of the Icarus images that ngspice loads |
| `tests/` | pytest tests of every measurement, `rtl/` (an Icarus bench for each controller module), `cocotb/` (the controller's bench around the loop model), `faults/` (the planted faults), `cases/` (inputs the project writes, among them the plant cases and their generator) and `fixtures/` (files taken from elsewhere) |
| `doc/` | datasheet, design review table, design failures, plots and their generators |
| `signoff/` | the sign-off configuration, the locked limits copied unchanged, and `pending`, the open items |
