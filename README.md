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
8f17e33, with an empty HOME, which ended SIGNOFF OPEN, every row it missed being on the
open list. One of the ten mismatch samples of the trim bench gave no value (see the open
items), so the two sample rows read "no value". Later commits change documents, and
4199378 gives the loop bench's calibration and step runs one shared read of the core and
moves a constant from the vco bench to the model bench, with no figure changed (pytest,
no CI run).
The table is written by `doc/results.py` from that run's `values.csv`.

<!-- results table: written by doc/results.py from a values.csv -->
| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| lowest covered frequency (GHz) | at most 2.73 | 2.5630 | 2.4757 | 2.6572 | vco |
| highest covered frequency (GHz) | at least 2.87 | 3.0395 | 2.9321 | 3.1438 | vco |
| smallest band overlap, share of step (%) | at least 20 | 247.7 | 173.3 | 323.1 | vco |
| largest band step (MHz) | at most 33 | 29.70 | 29.99 | 28.59 | vco |
| oscillator start-up, lowest band (ns) | at most 25 | 11.48 | 15.12 | 9.00 | vco |
| drift of a band frozen at its lock point, worst of three (ppm/K, stretch, no limit) | none (printed) | -55.8 | -34.9 | -72.4 | vco |
| detector and pump linearity over +-1 ns (%) | at most 5 | 2.49 | 2.60 | 2.26 | pfdcp |
| slope at zero over slope over +-1 ns | 0.8 to 1.25 | 1.036 | 1.045 | 1.014 | pfdcp |
| inversion steps over +-2 pi | at most 0 | 0 | **1 (unmet)** | 0 | pfdcp |
| frequency detection at +-10 % | at least 0.25 | 0.486 | 0.483 | 0.485 | pfdcp |
| reference spur, untrimmed (dBc) | at most -40 | -96.3 | -93.2 | -96.4 | pfdcp |
| change of the net charge at zero error over the control window, code 16 (fC) | at most 0.3 | 0.190 | 0.211 | 0.259 | pfdcp |
| worst dump less pump output over the control window, code 16 (mV) | at most 10 | 6.37 | 8.32 | 5.82 | pfdcp |
| static phase error after trim, worst over the window (ps) | at most 40 | 9.0 | 19.2 | 6.1 | trim |
| static phase error after trim, worst of the mismatch samples (ps) | at most 40 | **no value** | - | - | trim |
| static phase error before trim, mismatch samples (ps) | at most 40 | **no value** | - | - | trim |
| bias start after a 1 us supply ramp (us) | at most 2 | 1.17 | 1.26 | 1.09 | bias |
| bias start, ss, 1.14 V, -40 C (us) | at most 2 | - | 1.70 | - | bias |
| bias start, ff, 1.14 V, 125 C (us) | at most 2 | - | - | 1.09 | bias |
| bias compliance over 0.3 to 0.9 V (%) | at most 10 | 2.80 | 4.55 | 2.83 | bias |
| detector bias current (uA) | 6 to 15 | 10.10 | 8.57 | 11.92 | bias |
| pump bias current (uA) | 6 to 15 | 10.10 | 8.57 | 11.92 | bias |
| oscillator bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| divider bias current (uA) | 4 to 24 | 9.96 | 10.30 | 10.47 | bias |
| comparator bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| output buffer bias current (uA) | 4 to 24 | 9.81 | 12.02 | 9.03 | bias |
| bias block power (mW) | 0.1 to 0.35 | 0.269 | 0.245 | 0.310 | bias |
| low window tap inside 0.35 V (mV) | 30 to 50 | 38.9 | 39.6 | 40.9 | bias |
| low window tap inside 0.35 V, ss, 1.14 V, -40 C (mV) | 30 to 50 | - | 35.5 | - | bias |
| low window tap inside 0.35 V, ff, 1.14 V, 125 C (mV) | 30 to 50 | - | - | 49.2 | bias |
| high window tap inside vdd - 0.35 V (mV) | 30 to 50 | 38.2 | 32.9 | 46.9 | bias |
| high window tap inside vdd - 0.35 V, ss, 1.14 V, -40 C (mV) | 30 to 50 | - | 33.6 | - | bias |
| high window tap inside vdd - 0.35 V, ff, 1.14 V, 125 C (mV) | 30 to 50 | - | - | 43.2 | bias |
| filter preset settling (us) | at most 2 | 1.24 | 1.48 | 1.03 | filter |
| filter leakage into C1 (nA) | at most 1 | 0.050 | 0.275 | 0.126 | filter |
| output duty at 2.87 GHz into 100 fF (%) | 45 to 55 | 50.1 | 50.9 | 49.5 | buffer |
| output duty at 3.03 GHz, 0.2 V a side, ss, 1.14 V, -40 C (%) | 45 to 55 | - | 50.4 | - | buffer |
| output duty, ff, 1.14 V, 125 C (%) | 45 to 55 | - | - | 49.4 | buffer |
| output periods missing or extra | 0 | 0 | 0 | 0 | buffer |
| output periods missing or extra at 3.03 GHz, ss, 1.14 V, -40 C | 0 | - | 0 | - | buffer |
| output buffer power (mW) | 1 to 3.2 | 2.18 | 2.02 | 2.31 | buffer |
| output buffer current when disabled (uA) | 2 to 30 | 6.7 | 7.2 | 7.4 | buffer |
| output buffer input capacitance (fF) | 8 to 30 | 16.4 | 17.1 | 15.6 | buffer |
| divider periods counted wrong, ratio changed every period, at 1.1 times the top and 0.9 times the bottom frequency | 0 | 0 | 0 | 0 | divider |
| divider tail margin, Vds less Vdsat, worst of both runs (mV) | at least 50 | 70.5 | **-10.7 (unmet)** | 120.2 | divider |
| shortest fb high time (ns) | at least 3 | 5.36 | 5.54 | 5.20 | divider |
| divider periods wrong or missing on the tank, bands 4 and 8, tt, 1.14 V, -40 C | 0 | 0 | - | - | divider_tank |
| divider periods wrong or missing on the tank, bands 4 and 8, ss, 1.14 V, -40 C | 0 | - | 0 | - | divider_tank |
| divider periods wrong or missing on the tank, bands 4 and 8, ss, 1.26 V, -40 C | 0 | - | 0 | - | divider_tank |
| divider periods wrong or missing on the tank near 2.86 GHz, ratios 28 and 29, ss, 1.14 V, -40 C | 0 | - | 0 | - | divider_tank_top |
| divider periods wrong or missing on the tank near 2.86 GHz, ratios 28 and 29, ss, 1.14 V, -20 C | 0 | - | 0 | - | divider_tank_top |
| modulator ratio errors in ngspice (d_cosim) | 0 | 0 | 0 | 0 | cosim |
| modulator word delay in ngspice (ns) | at most 1.5 | 0.71 | 0.75 | 0.68 | cosim |
| comparator wrong decisions at 2 mV | 0 | 0 | **2 (unmet)** | 0 | comparator |
| comparator decision time (ns) | at most 2 | 0.58 | **10.00 (unmet)** | 0.37 | comparator |
| comparator kickback into vctrl (fC) | at most 1 | 0.35 | 0.41 | 0.45 | comparator |
| comparator kickback into tcap (fC) | at most 1 | 0.31 | 0.33 | 0.38 | comparator |
| comparator power (uW) | 40 to 200 | 161 | 148 | 182 | comparator |
| comparator: charge into vctrl over a window check, tap change included (fC) | at most 1 | 0.022 | 0.009 | 0.099 | comparator |
| comparator: largest change of vctrl during a window check (mV) | at most 0.3 | 0.22 | 0.11 | 0.28 | comparator |
| comparator: wrong decisions over a window check | 0 | 0 | 0 | 0 | comparator |
| model: divider headroom over the highest oscillator frequency, read up to 20 (%) | at least 10 | 20 | 20 | 20 | model |
| model: lowest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz) | at least 0.7 | 0.936 | 0.883 | 0.978 | model |
| model: highest closed-loop bandwidth over 2.73 to 2.87 GHz (MHz) | at most 1.4 | 1.056 | 0.977 | 1.096 | model |
| model: worst closed-loop peaking (dB) | at most 2 | 1.41 | 1.26 | 1.64 | model |
| model: random jitter, 10 kHz to 50 MHz, an estimate (ps rms) | at most 3 | 0.80 | 0.91 | 0.68 | model |
| model, controller in Icarus: power-up to lock, worst of words 27.3, 28.0 and 28.7 (us) | at most 40 | 39.70 | 39.70 | 39.70 | model |
| model, controller in Icarus: spread deviation, peak to peak (MHz) | at least 13.3 | 14.45 | 14.42 | 14.47 | model |
| model, controller in Icarus: spread deviation, peak to peak (MHz) | at most 14.7 | 14.45 | 14.42 | 14.47 | model |
| model, controller in Icarus: spread rate (kHz) | 29.925 to 33.075 | 31.48 | 31.52 | 31.48 | model |
| model, controller in Icarus: spectral peak lowered by the spread, 1 MHz resolution bandwidth (dB, stretch) | at least 10 | 11.1 | 11.1 | 11.1 | model |
| model: highest line of the output phase at words 28 + 2^-9 and 28 + 2^-12, dither on, fref/16384 bins (dBc, stretch) | at most -45 | **-31.7 (unmet)** | **-29.9 (unmet)** | **-30.4 (unmet)** | model |
| controller cases failed around the plants of tt, slow and fast (run once) | at most 0 | 0 | - | - | logic |
| controller outputs unknown after reset (run once) | at most 0 | 0 | - | - | logic |
| loop, settling run: worst of the last four 16-cycle windows (ppm) | at most 50 | 39.5 | 27.7 | 36.0 | loop |
| loop, transistor hold: worst of four 16-cycle windows (ppm) | at most 50 | 47.4 | - | - | loop |
| loop, transistor step: count error over ten cycles | 0 | 0 | 0 | 0 | loop |
| loop, transistor step: sign of the correction | at least 1 | 1 | 1 | 1 | loop |
| loop, transistor step: supply power (mW) | at most 22 | 7.92 | - | - | loop |
| loop: model against the settling run and the step run, largest difference, share of the step (%) | at most 20 | 10.0 | 14.7 | 17.6 | loop |
<!-- end of results table -->

The loop rows come from the loop bench's two runs at each corner (see the datasheet).
The settling run closes the loop from the preset with a 0.25 ns phase error, with the
bias, detector, pump, filter and comparator on transistors and an oscillator and
divider fitted to the bench's own oscillator runs at that corner. Its figure is the
worst of the last four 16-cycle windows after 2 us. The transistor runs start the whole
transistor deck with the settling run's phase and modulator state. At tt vctrl and C1
start at the control that a calibration run of the core through the same pre-roll,
made beside the settling run, carries to the target; one run then holds lock for four
16-cycle windows, whose worst is the typical lock row. At every corner another run
counts ten cycles after a 0.25 ns step of the reference, which gives the count, the
sign of the correction and the power; at slow and fast it starts at the preset and
stretches its reference period, from the anchor on, to the core's own frequency at the
end of the pre-roll, so that it starts in lock with no calibration run. The model agreement row compares the sampled
model, built from the same bench's block runs, with both runs at the detector's inputs.

The typical hold run's windows read -45.3, -47.4, -26.9 and -8.6 ppm in the
clean-clone CI run at 8f17e33, 47.4 ppm against 50, so the row holds by 2.6 ppm. They
read 87.5 ppm with the divider's sync gate and enable flip-flop and the varactor ladder's
20 kOhm units; scratch runs of that deck show the run starting some 30 ps off the phase
that the core then holds (see `doc/failures.rst`). Before the calibration run, the start was moved by an
estimate of the core's integration lag, and with the revised pump the hold run read
280 ppm in the clean-clone CI run at 862325e (see `doc/failures.rst`). The whole core's
runs keep ngspice's trtol at 7 with the XSPICE devices in them, as the oscillator runs
do, and in the run at 8f17e33 the core read 255 ppm slow at the preset at tt (calibration
run), 563 ppm slow at slow and 108 ppm slow at fast (step runs); the settling run, whose
worst window reached -70.7 ppm at trtol 7 in a scratch run, keeps ngspice's default.

The loop bench's oscillator measurement reads two local points either side of the lock
point from 150 ns on, and its tuning curve is the straight line through them: the settling
run keeps vctrl within a few millivolts of the lock point, and the transistor runs take
only the line's gain. The loop bench's own detector-and-pump sweep runs out to 0.8 ns
either side of zero, where the model beside the settling and step runs stays (0.42 ns
at most in the run at b868310; the model bench sweeps to 9.5 ns). Every bench makes its own runs in its own folder:
the vco and model benches their own band tuning runs (four control points a band for
the vco bench's rows, six for the model's fits), and the model and loop benches their
own detector-and-pump sweep and filter run. The ngspice runs of a sign-off run
take run slots, as many at once as the machine has processors or as `NGSPICE_RUNS`
sets. The typical loop bench's runs are granted at once, past the limit if need be,
and count against it for the others; then come the other loop benches', then the
`divider_tank` benches', whose runs take about two minutes each, and the model bench's,
whose runs wait for each other in chains, then the trim bench's, one run of about ten
minutes each, and then the rest (`benches/run_slots.py`); the slots order the runs and
share no result. The typical loop bench's settling and hold runs have a processor of
their own, which every other run keeps off until that bench has ended.
In the clean-clone CI run at 8f17e33 the benches that print their own processor time
took these amounts, each bench's ngspice runs included. The pfdcp, comparator and buffer
benches print none, and their figures are the sums of their ngspice processes' times,
sampled every 3 s beside that run; the logic bench runs Icarus and was not sampled:

| Bench | tt (s) | slow (s) | fast (s) | Other runs (s) |
|---|---|---|---|---|
| loop | 6568 | 3055 | 3695 | |
| model | 2534 | 2188 | 2879 | |
| vco | 725 | 647 | 882 | |
| trim | 409 | 401 | 424 | nine samples at tt that gave a value: 478 to 602, 4635 in all |
| divider | 356 | 365 | 367 | |
| divider_tank | | | | 210 at tt, 1.14 V, -40 C; 196 at ss, 1.14 V, -40 C; 201 at ss, 1.26 V, -40 C |
| divider_tank_top | | | | 193 at ss, 1.14 V, -40 C; 215 at ss, 1.14 V, -20 C |
| pfdcp (sampled) | 652 | 591 | 730 | |
| comparator (sampled) | 430 | 413 | 417 | |
| buffer (sampled) | 616 over its five runs | | | |

The typical loop bench's chain took 4184 s of wall time: its oscillator measurement
636 s, its settling run with the calibration run beside it 959 s and its transistor
runs 2589 s, where the hold run took 2586 s of processor time, 3.2 s a nanosecond. The
specification stage took 4667 s and the fault stage 199 s. The ngspice processes of the
specification stage took about 34500 s of processor time, some 7.4 of the eight
processors over the stage, so the run is bound by the benches' processor time. The
machine's speed moves from one run to the next: the runs that are the same in both
took 0.55 to 0.8 times the processor time of the clean-clone run at b868310 (the trim
samples 478 to 602 s against 724 to 942 s), so at that run's speed this run would take
about half as long again.

`make loop-full` runs the whole transistor loop from a phase error at tt, outside CI.
Its configuration has its own corner and no rows. It places and reads the phase error
at fb_div, where the detector sees it, and fits the model beside it at the run's own
band and locked control. Its run on a clone at 05c5274 (schematic, before the divider took
half its bias from the V/R converter) searched band 6 at a preset of 0.661 V and ran 2.4 us
of the whole transistor deck from a 0.25 ns phase error. It locked: the last four
16-cycle windows read -0.79, +0.08, -0.19 and -0.45 ppm (worst 0.79 ppm), the ten cycles
after the start counted right with the right sign (65.7 fC), and the core drew 7.80 mW.
The sampled model fitted at the run's band and its locked control of 0.665 V differed
from the whole loop by at most 12.8 % of the step over the 240 cycles (cycle 25; 12.6 %
as a mean over eight cycles), within the model agreement row's 20 % and against 39 % for
the earlier fit at the model bench's lock point. The run took 10250 s of processor time,
9193 s of it in the whole deck at 3.8 s a nanosecond.

The model rows come from the `model` bench, which measures the blocks of its corner and
fits the sampled loop model at 2.73, 2.80 and 2.87 GHz (see the datasheet). Its divider
headroom is the highest rung of a ladder over the oscillator's top at which the chain
counts every word from 16 to 31 right. The ladder starts at its ceiling of 20 %, twice
the row's 10 %, so a chain that counts right there reads 20, a floor of its headroom,
after one rung; below a failure it steps down by 6 % and then cuts the bracket to 4 %. The
bandwidth and peaking use each lock point's Kvco and control input capacitance, with the
drawn C2 of 2.0 pF, so the total C2 is 3.27 to 3.55 pF rather than the planned 2.4 pF; a
1.0 pF drawn C2 made the tt hold run miss its row (see `doc/failures.rst`). It leaves
out the trim capacitor, which the pump's hold switch keeps on vctrl in lock, and the
comparator's inputs on vctrl, so the model's bandwidth and peaking are those of a
smaller C2 than the circuit has. The random jitter is an estimate from `.noise` of the
pump, R1, detector and divider and from the oscillator's impulse sensitivity, each
through its own loop transfer, since ngspice has no periodic noise analysis; no
noiseless transient is read as jitter. The modulator's quantisation jitter through the
loop is printed beside it (0.74 ps at tt, 0.60 ps at slow and 0.90 ps at fast for word
28.25) and is not part of it. `doc/phase_noise.png` shows the estimate by source at tt
(made by `doc/plots/phase_noise.py` from the model bench's `phase_noise_2.80.csv` of the
clean-clone CI run at 0d5915a).

The lock time and spread rows come from the controller's RTL in Icarus, closed around
the plant (`model/plant.py`) that the model bench fits at its own corner. The lock time
counts from the release of reset through the 3 us bias wait, the band search, a first
acquire, the trim at the lock point and the second acquire to the lock flag. It is the
worst of words 27.3, 28.0 and 28.7 and of a worst path, with a pump mismatch near the
edge of the trim's range and a target that needs the neighbour count. The spread's
deviation and rate are read from the plant's output frequency over two triangle
periods.

The `logic` bench runs the controller's reset test, which now goes through every step
of the sequence, and 85 closed-loop cases around the committed plant cases of all three
corners (`tests/cases/model_*.json`, written by `tests/cases/make_model_case.py` from
the model bench's fits of the clean-clone CI run at 862325e, with the window taps of
the bias bench and the comparator's kickback of the same run). Among them are a reference stopped for
2 us in lock, 1 ms of lock at an integer word with fb at 0, +-0.2 ns and 5 ns from ref,
override band 0 (FAILED with lock_fail), a lock point beyond a window tap, override
cleared in lock and written during the trim, trims near each window edge and the spread
switched on in lock. In the logic bench run at the controller's last change
(`signoff sim signoff/oro_spread.toml logic`, model, controller in Icarus) every case
passed with no unknown output after reset. In the logic bench runs after the search's
half-window count (`signoff sim signoff/oro_spread.toml logic` at each corner, model,
88 cases, none failed) power-up took at most 34.30, 33.02 and 34.66 us at tt, slow and
fast on the three words, and 39.70 us on the slowest worst path: the bands slowed by
0.7 of a step during the search at tt and slow, sped up at fast, where the search
counts the next code over 256 cycles in place of a third long count. With the cases of the revised pump, the logic bench run at
1dcc0ac (`signoff sim signoff/oro_spread.toml logic`, model) passed every case,
and a trim near the low and the high tap ended at codes 14 and 15 at tt, 10 and 11 at
slow and 17 and 18 at fast.
`make temperature-walk` locks the controller at -40 C around each corner's plant at the
highest lock point that the search leaves near a band edge, then warms the die to 125 C
at 10 K a millisecond with the band frozen. Each band moves by the vco bench's
frozen-band drift at its frequency (`tests/cases/frozen_band_drift.json`, from the vco
bench of the clean-clone CI run at 4b6b452, schematic). Lock was lost at every corner
as vctrl passed the high tap: at 109.1 C at tt (band 8 from 0.698 V, -51.5 ppm/K),
116.6 C at slow (band 4 from 0.682 V, -30.8 ppm/K) and 116.7 C at fast (band 12 from
0.718 V, -67.0 ppm/K). At 125 C the band would need a lock point 11.5, 4.1 and 6.5 mV
beyond the tap. The three corners took 3391 s of processor time (model, controller in
Icarus). The tank needs a temperature compensation or a wider reach, an open item.
`doc/spread_profile.png` shows the spread at tt
(made by `doc/plots/spread_profile.py` from the logic bench's `spread_profile.csv`), and
`doc/spread_spectrum.png` the output spectrum in 1 MHz with the spread on and off (made
by `doc/plots/spread_spectrum.py` from the logic bench's `spread_spectrum_on.csv` and
`spread_spectrum_off.csv`).

The reference spur above is the detector and pump's own ripple at zero error with the
filter and the oscillator's control input, before trim and on the schematic; the row
is meant for the extracted, trimmed pair, which is not drawn yet. The detector's one
inversion step at slow, the divider's tail margin at slow and the comparator's third
clock at slow are unmet after recorded attempts, and stay in `signoff/pending` with
their best figures.

The pump now holds its up and down currents matched over the control window. Its dump
follower tracks the output at both ends, its up source sits 8 % under the down source
at code 16 so that the balance at zero error falls within two codes of 16, and a
five-unit source into dump carries the idle difference. The trim capacitor is held at
the pump output outside trim and for three cycles before each integration, and in trim
mode the comparator compares it with vctrl. The pfdcp bench prints two rows of the
pump: the change of the net charge at zero error over the window at code 16, and the
worst difference of dump and the output.

The comparator has three first stages, each held on its own inputs: a PMOS pair on
vctrl and the low tap, an NMOS pair on vctrl and the high tap, and an NMOS and a PMOS
pair on tcap and vctrl for the trim. A mux after the second stages chooses one, so no
device on vctrl changes state when the window watch moves from one tap to the other.
The taps sit about 40 mV inside 0.35 V and vdd - 0.35 V, from a current of Vbe and
Delta Vbe into rppd. The comparator bench runs a whole window check on vctrl loaded by
the filter and the oscillator's control input and prints the charge into vctrl and the
largest change of vctrl. At slow the PMOS stage needs a third clock after a 4 mV step
around the low tap, so the decision rows miss there; the watch reads the third decision
after a tap change. The model bench makes its own run of one window check at the
2.80 GHz lock point, takes the comparator pin's current into the sampled loop as charge
packets every 0.5 ns and prints the highest line it makes at the check rate
(`window_watch_spur`, stretch, no limit): -96.7 dBc at tt and -101.2 dBc at slow in
`signoff sim` runs of the model bench (model, with the watch's charge from its
schematic run).

The `trim` bench (`benches/static_error.py`) trims once at the lowest lock point
(0.35 V, vctrl on the filter and the oscillator's control input), taking the code where
the drift of the trim capacitor over 32 cycles of equal inputs, less the comparator's
offset read in the same run, changes sign, and then reads the static error at that code
at 0.35 V, vmid and vdd - 0.35 V from the net charge at zero error, through the gain it
measures. The comparator is clocked from the reference through a kit and gate and
buffer, as the controller gates it. An earlier version clocked it from a source of its
own whose edges fell on the reference's, and the solver's error at those coincident
edges moved the trim capacitor by up to 15 mV over an integration, about four codes, so
that version trimmed to code 11 at slow and read 51.4 ps there. The lock points run at
reltol 1e-4, where their net charge at zero error agrees with the detector-and-pump
bench's, and the integrations at 1e-3. The charge is read over cycles 4 to 6 of each
lock point and not 35 to 40: from an operating point with vctrl held and the preset off
it settled within three cycles and then moved by 1.5 % over the next 36 (tt, 0.35 V,
code 15, a run of 48 cycles, schematic), and the shorter runs keep the bench's time
down. The filter's preset stays off and vctrl is held from the operating point until
3 ns into each run; an earlier version released the preset inside the run and read the
charge that C1 gave back through R1 as static error. The bench runs in CI at every
corner and with the ten samples of the mismatch row. In the clean-clone CI run at
8f17e33 (schematic) it read, as in the run at b868310:

| Corner | Code | Error at 0.35 V / vmid / vdd - 0.35 V (ps) | Worst (ps) | Untrimmed, code 16, vmid (ps) | Processor time (s) |
|---|---|---|---|---|---|
| tt | 17 | -5.5 / -9.0 / -3.1 | 9.0 | -3.5 | 409 |
| slow | 17 | -16.6 / -19.2 / -12.7 | 19.2 | -13.1 | 401 |
| fast | 17 | -2.4 / -1.7 / +6.1 | 6.1 | +3.2 | 424 |

Every corner trimmed in two integrations. At tt and slow the error at vmid at code 16
was smaller than after the trim, which balances the charge at 0.35 V. Over the ten
samples at tt the worst static error reads 14.6, 38.3, 43.5, 5.4, 17.1, no value, 34.8,
51.2, 14.6 and 3.3 ps (samples 1 to 10, at codes 15, 23, 11, 18, 15, none, 6, 8, 20 and
20), so static_error_mismatch misses its 40 ps in samples 3 and 8 and has no value. In
sample 6 the search at 0.35 V read the drift of tcap falling from code 16 to 17 (-0.88
and -3.38 mV), and the bench stopped it; in the run at 7c7083f, before the varactor
ladder's units went from 20 to 5 kOhm, it trimmed to code 17 and 10.5 ps, and sample 1
read 36.1 ps at code 18. The untrimmed error at vmid (code 16) over the other samples
reads -20.7, +2.8, -10.9, +9.2, -12.6, -42.8, -13.1, +8.1 and +19.5 ps, so the stretch
row has no value either; over the ten samples of the run at 7c7083f the mean of the
magnitudes plus three deviations was 49.0 ps, over its 40 ps. These samples are another draw than those of the run
at 1ec1d7b (worst 62.1 ps after trim and 33.7 ps before), because the bias block's
netlist, and with it the fixed-seed draw, changed with the divider's bias; the corners
without mismatch read within 0.2 ps of that run. In the run at 8f17e33 a run took 401 to
424 s of processor time without mismatch and 478 to 602 s with it, against the 5 minutes
aimed at. `make trim`, the whole trim sequence on transistors with `rtl/trim.sv` in
d_cosim, chose code 18 at tt, 17 at slow and 19 at fast in runs made before the
divider's bias changed, against the
bench's 17 at each corner, so the two agree within one code at tt and slow and not at
fast (`signoff/pending`).
The flow rows are not built yet and stay open, each with its reason.

A detector that clears its arm in the three gates after sr falls and while its side
waits alone, with the pump enable on its arm clears and output latches, had no
inversion at tt, slow, fast and ss, 1.14 V, -40 C with the pump before its revision,
but beside the revised pump its slope at zero over the slope over +-1 ns read 1.319 at
slow against 1.25, so it is not in the design. A second constant-swing tail bias for
the divider, with wider sample and hold pairs, met the tail margin at slow in scratch
runs but counted words with p0 set one cycle long. Each is a note in
`doc/failures.rst` with its figures.

The fractional spur row is the highest line of the sampled model's output phase at
words 28 + 2^-9 and 28 + 2^-12 with the modulator's dither on, in the band and lock
point of 2.80 GHz with the measured detector-and-pump table, from 16384 divider edges
(`model/spur.py`). It reads -31.7 dBc at tt, -29.9 dBc at slow and -30.4 dBc at fast
in the clean-clone CI runs at b868310 and 8f17e33, against the stretch row's -45 and -45.0, -37.2 and -40.4 dBc
before the pump's revision, so it is open.

Plots: the tuning curves of the 16 bands at tt with the divider and output buffer on
the tank (`doc/tuning_curves.png`, made by `doc/plots/tuning_curves.py` from the `vco`
bench's table), the lock transient of the whole transistor loop from `make loop-full` (its run
on a clone at 05c5274) beside the loop bench's settling run at tt of the clean-clone CI
run at 1ec1d7b (`doc/lock_transient.png`, made by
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

`.ci/run` calls `make test`. On a fresh clone at commit 8f17e33 on this 8-core machine,
with an empty HOME, `.ci/run` ran for 4887 s and ended SIGNOFF OPEN, with 603 tests
passed and one expected failure and every missed row on the open list. That is within
the landing CI's 120 minutes but over the 90 minutes planned for CI and the 30 it aims
at. The runs that are the same in both took 1.25 to 1.8 times as long in the clean-clone
run at b868310, so at that run's speed of the machine this one would take some 6100 to
8800 s (see the open items).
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
| `benches/` | ngspice decks and command benches, one a block, the loop bench, the static error bench, the run slots that order the ngspice runs of a sign-off run (`run_slots.py`), and `behav/` (a behavioural loop used as a test aid, never part of the product) |
| `rtl/` | SystemVerilog of the controller, one module a file (`oro_spread_ctrl` is the top), and the make file of the Icarus images that ngspice loads |
| `tests/` | pytest tests of every measurement, `rtl/` (an Icarus bench for each controller module), `cocotb/` (the controller's bench around the loop model), `faults/` (the planted faults), `cases/` (inputs the project writes, among them the plant cases and their generator) and `fixtures/` (files taken from elsewhere) |
| `doc/` | datasheet, design review table, design failures, plots and their generators |
| `signoff/` | the sign-off configuration, the locked limits copied unchanged, and `pending`, the open items |
