oro-spread datasheet
====================

oro-spread multiplies a 100 MHz reference by 27.3 to 28.7 and delivers 2.73 to 2.87 GHz
on a CMOS output. The detector has no reset path: each output is set by its own input's
rising edge and both are cleared by delayed copies of the two inputs, so at zero error
both outputs are high together for a fixed overlap set by a current-starved delay. The
pump steers its two 30 uA sources either to the filter or to a dump node that an
amplifier holds at the filter voltage, so it stays linear through zero and the
modulator's phase steps of up to a nanosecond are converted without a dead zone.

Operation
---------

The bias block starts first. Its beta multiplier feeds the oscillator, comparator and
output buffer, and a V/R converter against an rppd resistor matched to R1 feeds the
pump and the detector's delay, so the loop gain Icp R1 follows only the supply. The
divider takes half its reference from each. With slow devices the beta multiplier's
current falls from 12.0 uA at 125 C to 6.2 uA at -40 C, and on it alone the divider's
first cell stopped dividing at -40 C and 1.14 V, while the V/R current alone left it
too slow at 125 C. The filter's preset switch ties C1 to vmid while the band is
chosen. The oscillator's 4-bit bank sets the band and the varactor slices, biased from
a ladder about vdd/2, tune within it. The ladder's units are 5 kOhm (20 uA), so the
varactors' gate current moves its taps by 0.26 mV from 150 to 420 ns after a start at tt
(open run of the whole core, schematic). The MASH 1-1 modulator runs on the divider
output and sets the chain's ratio for each period. The word present at an fb rising
edge sets the length of the period that the edge starts, so the ratio lags the
modulator's register by one reference cycle, which is a pure delay of the modulator's
sequence.

The divider's first cell is a CML 2/3 cell clocked by the tank through coupling
capacitors. A mirror-loaded pair on its output and a NAND sync gate make the clock of
the three TSPC cells, and the first cell's divide-by-3 enable comes from a flip-flop on
that clock which drives the enable switch itself, because it has to settle within one
and a half input cycles of the cell's output edge. On the divider bench's deck (a sine
of 0.25 V a side, four words, scratch runs, schematic) the chain counts right up to
3.40 GHz with slow devices at 1.14 V and -40 C, and miscounts at 3.6 GHz.

Controller
----------

The controller (``rtl/oro_spread_ctrl.sv``) runs on two clocks. The reference runs the
register port, the start-up sequencer, the pump trim, the band search and the lock
detector. The divider output fb runs the modulator and the triangle generator, which are
the only logic that acts inside a locked loop. fb is counted in Gray code and read
through two flops on the falling reference edge, where no fb edge lies in lock, and the
configuration reaches fb as a held copy behind a toggle handshake.

After reset the sequencer enables the bias and waits 3 us. The band search holds vctrl
at vmid with the pump off and the modulator at the centre of a reserved 0.5 %
down-spread, and compares the fb count with the reference count over windows of 128,
128, 128 and 512 cycles for the four bits, MSB first. It then counts the neighbouring
band on the target side over 512 cycles, reusing the last trial's count when that trial
was the neighbour. When both long counts fall on one side of the target, as after a
drift, the next code on that side is counted over 256 cycles and its count doubled, so
no code is counted twice. The search keeps the nearer code and fails when that one is
more than 4 counts off. The sequencer then holds the divider in sync for 4 cycles, releases it on a
reference edge, lets the preset go and starts the pump. Four 128-cycle windows in a row
within one count set the lock flag.

The first lock after reset, a new word or an override change opens the loop for the
pump trim at the lock point, where the filter holds vctrl. The trim forces equal
detector inputs, holds its 0.5 pF trim capacitor at vctrl for three cycles, switches
the pump onto it for 32 cycles and reads the comparator against vctrl, stepping the up
source one code until the decision changes sign (fail after 16 steps). The hold before
every integration keeps the drifts of earlier codes from adding up. The divider is then
restarted and the loop acquires again, and only then is locked set and the output
enabled. The pump holds the trim capacitor at its output outside trim, and the
comparator's trim stage compares it with vctrl.

In lock a slip of two counts between fb and the reference, or vctrl beyond a window
tap, is a loss of lock. The window watch clocks the comparator only every 256 cycles,
on the low tap and then the high tap, and reads the third decision after each tap
change, because the first decision after a change can be wrong. A loss returns to the
band search with the trim kept. A watchdog on fb reads a two-bit Gray count of the
reference through two fb flops; 16 fb edges with no change of it drop locked and the
output enable at once, and the search starts again when the reference returns. An
acquire that has not locked within 16 windows (2048 cycles), a third loss within 1 ms,
or a failed trim or search stops the sequence in FAILED with lock_fail or the failed
step's bit set, and any new word or override change leaves it. Override writes wait
while the trim or the search runs. Spread settings keep the band, since the search
already aims at the centre of the reserved spread.

.. list-table:: Registers (32-bit port on the reference clock)
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - WORD
     - [28:24] integer, [23:0] fraction of the divide word
     - 28.0
   * - 1
     - STEP
     - [23:0] triangle step a fb cycle, in 2^-24 of the ratio
     - 1480
   * - 2
     - HALF
     - [15:0] triangle half period in fb cycles
     - 1587
   * - 3
     - CONTROL
     - [0] spread enable, [1] dither enable, [2] override enable, [7:4] override
       band, [12:8] override trim code
     - 0, 1, 0, 0, 16
   * - 4
     - STATUS (read only)
     - [0] locked, [1] trim failed, [2] band search failed, [3] write refused,
       [6:4] state (0 bias, 1 trim, 2 search, 3 acquire, 4 locked, 7 failed), [7] lock_fail, [8] override write waiting
     -
   * - 5
     - CALIBRATION (read only)
     - [4:0] trim code, [11:8] band
     -

A write of WORD, STEP, HALF or CONTROL is checked on the configuration it would leave.
It is refused, with nothing changed and the refused bit set, when the word leaves 27.3
to 28.7, or, with spread on, when the spread is deeper than 0.5 % of the word or its
bottom falls below 27.3. The reset step and half give 14 MHz at 31.5 kHz at 28.0, so a
word near 27.3 needs a smaller step before spread is enabled.

The ``logic`` bench runs the controller in Icarus. Its reset test releases reset, resets
again 600 cycles into the search, and then runs from the second release through the
bias wait, search, acquire, trim, second acquire and lock, with no output unknown. Its
cases close the controller's loops around the plant, a sampled model of the loop fitted
at tt, slow and fast (``tests/cases/model_*.json``, written by
``tests/cases/make_model_case.py`` from the model bench's fits of the clean-clone CI run
at 920bbe0, the window taps of the bias bench and the comparator's net kickback). The
plant holds the trim capacitor at vctrl and compares it with vctrl, puts the window
taps where the bias ladder puts them (0.391 and 0.808 V at tt, 0.371 and 0.768 V at
slow, 0.410 and 0.849 V at fast), and takes the net charge at zero error from the
detector-and-pump sweep at vmid with the sources' change over vctrl and trim code.

.. list-table:: Controller cases around the plant
   :header-rows: 1

   * - Case
     - What passes
   * - lock at 27.3, 28.0 and 28.7, and at a word between two bands (fb in phase and
       half a period late)
     - locked and the output within 50 ppm of the word
   * - worst path: the balance half a code inside the trim's range, a target between two
       bands, fb in phase and half a period late
     - locked within 50 ppm, the search and trim times printed
   * - the bands slowed or sped up by 0.7 of a step while the search counts its chosen code
     - locked within 50 ppm and 40 us; the search counts the next code over 256 cycles
       and keeps the nearer one
   * - a trim that cannot change sign, no band in reach
     - FAILED with trim_fail or band_fail, never locked
   * - a new word outside the band, vctrl pinned 50 mV off in lock
     - a new search and trim, a loss
   * - spread on, spread off at the zero point, spread enabled in lock
     - deviation, rate and peak reduction within their rows; no lock drop
   * - too deep a spread, a word whose spread leaves the range
     - refused, lock kept
   * - reset in every state
     - reset levels, then lock
   * - reference stopped for 2 us in lock
     - locked and out_en low within 0.5 us; search and lock with the trim kept after it
   * - lock held 1 ms at 28.0 with the logic's fb 0, +0.2, -0.2 and +5 ns from ref (tt only)
     - no loss
   * - override band 0 at 28.0
     - FAILED with lock_fail; clearing the override locks
   * - lock point 10 mV beyond the high or the low tap (override)
     - three losses, then FAILED with lock_fail
   * - lock point 10 mV inside the high tap (override)
     - no loss over 3000 cycles
   * - override cleared in lock
     - search, trim and lock follow
   * - override written during the trim
     - the write waits (STATUS bit 8) until the trim ends, then locks at the override
   * - trim 20 mV inside the low and the high tap
     - a good trim and lock within 50 ppm

All 85 cases passed (31 at tt, 27 at slow and fast; logic.failures 0, logic.unknown_outputs 0
in ``signoff sim signoff/oro_spread.toml logic``, 693 s of processor time). After the
search's half-window count, with the three slowing and speeding-up cases added, all 88
passed in that bench's runs, whose power-up figures the first four rows below give; the
other rows are from the earlier run.

.. list-table:: Controller in Icarus around the plant (model, that logic bench run)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - locked after power-up at 27.3, 28.0 and 28.7 (us)
     - 34.30
     - 33.02
     - 34.66
   * - locked after power-up on the worst path, fb in phase (us)
     - 36.98
     - 36.98
     - 39.70
   * - locked after power-up with the bands slowed in the search (us)
     - 39.70
     - 39.70
     - 36.98
   * - locked after power-up with the bands sped up in the search (us)
     - 36.98
     - 36.98
     - 39.70
   * - locked again after a new word outside the band (us)
     - 32.19
     - 33.63
     - 31.11
   * - locked again after the reference returns (us)
     - 20.92
     - 20.92
     - 20.92
   * - FAILED after override band 0 (us from reset)
     - 23.55
     - three losses
     - 23.55
   * - trim code 20 mV inside the low and the high tap
     - 4, 5
     - 0, 1
     - 7, 8

The worst path trims 16 codes, all the trim's range, because the plant's net charge at
zero error at code 16 is 10.7 codes of up current at tt, 14.7 at slow and 7.7 at fast
(the sweep's 1.0, 1.17 and 0.85 fC against 0.2 ns of overlap), and the worst path adds
a mismatch to reach 15.5. The slowest paths take the half-window count of the search,
17.62 us of search against 14.9 us, and lock in 39.70 us, 0.30 us inside 40 us.

``make temperature-walk`` locks at -40 C around each corner's plant at the highest lock
point that the search leaves near a band edge and warms the die to 125 C at 10 K a
millisecond with the band frozen, each band drifting by the vco bench's frozen-band
figure at its frequency (clean-clone CI run at 4b6b452, schematic). Lock is lost at
every corner as vctrl passes the high tap, at 109.1 C at tt, 116.6 C at slow and
116.7 C at fast (model, controller in Icarus). At 125 C the frozen band would lock
11.5, 4.1 and 6.5 mV beyond the tap, so the tank's drift is not yet held within the
window over the whole temperature range.

The table below is from the earlier sequence, which trimmed before the search.

.. list-table:: Controller in Icarus around the plant (model, logic bench of the clean-clone CI run at commit 0d5915a)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - locked after power-up at 27.3, 28.0, 28.7 (us)
     - 25.1, 30.4, 25.1
     - 25.5, 25.5, 30.7
     - 25.1, 30.4, 25.1
   * - locked again after a new word outside the band (us)
     - 21.4
     - 26.7
     - 21.4
   * - spread deviation, peak to peak (MHz)
     - 14.41
     - 14.38
     - 14.43
   * - spread rate (kHz)
     - 31.51
     - 31.53
     - 31.51
   * - spectral peak reduction, 1 MHz resolution bandwidth (dB)
     - 11.1
     - 11.1
     - 11.1

The lock time includes the 3 us bias wait, the trim (about 0.35 us a step) and the band
search (10 to 20 us), and the lock detector's four 128-cycle windows (5.1 us) before it
flags lock. The spread deviation is read from the plant's output frequency averaged over
32 edges, with the share that the average takes off a triangle's peaks put back. It
reads about 3 % above the programmed 14.0 MHz. The run does not separate the loop's
response at the triangle's corners from the modulator's ripple left in the average
(``doc/spread_profile.png``).

The peak reduction compares the output spectrum in a 1 MHz resolution bandwidth with
the whole output power, which an unspread carrier holds in one line: the plant's cycle
count at each reference edge is the output's phase, and Hann-windowed segments of its
complex envelope whose equivalent noise bandwidth is 1 MHz are averaged
(``output_spectrum`` in ``model/plant.py``). ``doc/spread_spectrum.png`` shows the
spectrum at tt with the spread on (the case that measures the deviation) and after it
was turned off (the last two triangle periods of the case that turns it off), made by
``doc/plots/spread_spectrum.py`` from the logic bench's ``spread_spectrum_on.csv`` and
``spread_spectrum_off.csv``. With the spread off the modulator's quantisation puts its
largest lines about 47 dB below the carrier near +-28 MHz.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Ports
     - Function
   * - pfd
     - ref fb force ibias up upb dn dnb vdd vss
     - Reset-path-free detector, overlap from a delay biased by the pump reference,
       force puts the reference on both inputs
   * - pump
     - up upb dn dnb trim0..trim4 trim_mode en iref vmid out tcap vdd vss
     - 30 uA current-steering pump with a dump follower that tracks the output over
       the control window, up source trimmed by a 5-bit code (16 nominal, 8 % under
       the down source so that the balance at zero error lies near 16), trim
       capacitor held at the output outside trim
   * - filter
     - vctrl preset vmid vdd vss
     - R1 20.7 kOhm, C1 56 pF, C2 2.0 pF drawn, preset switch on C1
   * - vco
     - tankp tankn vctrl band0..band3 vbvar en ibias vdd vss
     - NMOS cross-coupled pair, staggered varactor slices, binary cap_cmim bank
   * - coil
     - p n ct
     - 1.5 nH differential pi model outside the drawn blocks, Q from coil_q
   * - divider
     - inp inn p0..p3 sync ibias fb vdd vss
     - CML 2/3 cell AC-coupled to the tank, converter, three TSPC 2/3 cells, ratio
       16 + p0 + 2 p1 + 4 p2 + 8 p3
   * - bias
     - en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd vss
     - Beta multiplier, V/R converter, vmid = vdd/2, window taps vlow and vhigh about
       40 mV inside 0.35 V and vdd - 0.35 V from a Vbe and Delta Vbe current in rppd
   * - comparator
     - vctrl tcap vmid vlow vhigh tap0 tap1 clk ibias out vdd vss
     - Tap 00 tcap against vctrl, 01 vctrl against vlow, 10 and 11 against vhigh;
       three first stages held on their own inputs, a mux after the second stages,
       StrongARM latch and hold latch
   * - outbuf
     - inp inn en ibias out vdd vss
     - AC-coupled CML-to-CMOS buffer with duty-cycle correction into 100 fF

   * - oro_spread_core
     - ref en pump_en force preset trim0..trim4 trim_mode band0..band3 p0..p3 sync tap0
       tap1 cmp_clk out_en clk_out fb cmp_out vctrl vdd vss
     - Every analog block joined. pump_en holds both pump sources off while the
       oscillator settles, and the loop part (oro_spread_core_loop) and the tank part
       (oro_spread_core_tank) are subcircuits of their own for the loop bench

Every logic-to-analog control passes a kit buffer (``sg13g2_buf_1``) in
``spice/oro_spread_core.spice``, and fb and the comparator output are received by one.

Loop verification
-----------------

The whole transistor loop costs about 3 s of processor time a nanosecond, so a lock
from a phase error takes about two hours a corner. The loop bench therefore uses two
runs at every corner. It first measures the oscillator of its own corner (band, the
tuning line through two points either side of the lock point, the control input's
capacitance and leakage, and the divider's delay). A
settling run then closes the loop from the preset with a 0.25 ns phase error, with
the bias, detector, pump, filter and comparator on transistors and a behavioural
oscillator and divider fitted to that measurement. The whole transistor core then
starts with the settling run's phase and modulator state, is restarted by sync, and is
closed on the second fb edge after the restart with the modulator at the same point of
its pattern. Each run pauses past the first edge, places the second from it and the
tank's period, and moves the reference, the release of force and the modulator's gate
there before it resumes. The core runs off the tuning line by the integration lag of
its own time steps and by what the pump's start and the forced detector do to vctrl in
the pre-roll, so its frequency is read in the 20 ns before the pause. At tt a
calibration run beside the settling run takes the core from the preset through the
same pre-roll, and vctrl and C1 then start at the control that its reading carries to
the target along the line's gain. From there one run holds lock for four 16-cycle
windows, and another counts ten cycles after a 0.25 ns step of the reference, which
gives the count, the sign of the correction and the power. At slow and fast the step
run starts at the preset instead and reads its own frequency before the pause, and its
reference period is stretched from the anchor on to that frequency over the word, so
it starts in lock with no calibration run. The whole
loop from a phase error is ``make loop-full``, outside CI. Its run on the present
schematics (10250 s of processor time, a clone at 05c5274) locked from a 0.25 ns error
at tt in band 6: the last four 16-cycle windows of 2.4 us read -0.79 to +0.08 ppm, the
first ten cycles counted right with the right sign, and the core drew 7.80 mW. The
sampled model fitted at that run's band and locked control followed it within 12.8 %
of the step. ``doc/lock_transient.png`` shows its vctrl and phase beside the loop
bench's settling run (band 5) of the clean-clone CI run at 1ec1d7b.

Loop model
----------

The model in ``model/`` is sampled once a reference cycle. The pump's charge packet
comes from the measured detector-and-pump transfer, the filter is advanced exactly
between packets, and the oscillator integrates its tuning curve over the cycle. The
``model`` bench fits it at each corner from block runs made in the same run: the
tuning curves of all 16 bands (with the divider, output buffer and bias on the tank),
the lock point, Kvco and the control input's capacitance and leakage at 2.73, 2.80 and
2.87 GHz, the detector-and-pump charge over -9.5 to +9.5 ns, the pump currents over
the window and the trim step, R1, C1 and the drawn C2 from an ac run of the filter
block, the divider's delay, and the divider's highest input frequency over ratios 16
to 31. The loop's C2 is the drawn part plus the control input at the lock point and
the wires, 3.27 to 3.55 pF with the drawn 2.0 pF in the model bench runs at the three
corners. It leaves out the trim capacitor, which the pump's hold switch keeps on vctrl
in lock, and the comparator's inputs on vctrl, so the model's bandwidth and peaking
are those of a smaller C2 than the circuit has.

Random jitter is an estimate, since ngspice has no periodic noise analysis. The pump's
output noise comes from ``.noise`` in its two steering states weighted by their time
share, R1's from ``.noise`` of the filter block, the detector's and divider's edge
noise from ``.noise`` of each stage held at its switching point over its edge slope,
and the oscillator's phase noise from its impulse sensitivity (25 kicks of 10 fC and
12 of 5 fC in one transient) and ``.noise`` of the tank at 8 bias points of one cycle.
Each source goes through its own loop transfer and is integrated from 10 kHz to
50 MHz. The modulator's quantisation jitter is printed beside it and is not part of
it. ``doc/phase_noise.png`` shows the estimate by source at tt, made by
``doc/plots/phase_noise.py`` from the bench's ``phase_noise_2.80.csv``.

Results
-------

The figures are in the results table of the README. Each names the bench and corner
that made it and comes from the schematic, with junction areas and estimated wire
loads. No block is drawn yet, so nothing here comes from an extracted layout, and
the area is not reported yet. The static error after trim reads 9.0, 19.2 and 6.1 ps
at tt, slow and fast, and 51.2 ps in the worst of nine mismatch samples at tt, where the
tenth gave no value (its trim search stopped; see the open items); before trim the
samples read up to 42.8 ps (trim bench, clean-clone CI runs at b868310 and 8f17e33, schematic). The spread profile and spectrum are in the Controller section.
