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

The bias block starts first. Its beta multiplier feeds the oscillator, divider,
comparator and output buffer, and a V/R converter against an rppd resistor matched to
R1 feeds the pump and the detector's delay, so the loop gain Icp R1 follows only the
supply. The filter's preset switch ties C1 to vmid while the band is chosen. The
oscillator's 4-bit bank sets the band and the varactor slices, biased from a ladder
about vdd/2, tune within it. The MASH 1-1 modulator runs on the divider output and
sets the chain's ratio for each period. The word present at an fb rising edge sets the
length of the period that the edge starts, so the ratio lags the modulator's register
by one reference cycle, which is a pure delay of the modulator's sequence.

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
was the neighbour, keeps the nearer one, and fails when that one is more than 4 counts
off. The sequencer then holds the divider in sync for 4 cycles, releases it on a
reference edge, lets the preset go and starts the pump. Four 128-cycle windows in a row
within one count set the lock flag.

The first lock after reset, a new word or an override change opens the loop for the
pump trim at the lock point, where the filter holds vctrl. The trim forces equal
detector inputs, switches the pump onto its 0.5 pF trim capacitor, presets it for 2
cycles, lets it integrate for 32 and reads the comparator, stepping the up source one
code until the decision changes sign (fail after 16 steps). The divider is then
restarted and the loop acquires again, and only then is locked set and the output
enabled. The plan holds the trim capacitor at vctrl for three cycles before each
integration and compares it with vctrl; the trim logic and the comparator still preset
and compare at vmid, which is an open item.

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

The ``logic`` bench runs the controller in Icarus. Its reset test finds no output
unknown after reset. Its 14 cases close the controller's loops around the plant, a
sampled model of the loop fitted to the model bench's runs at tt, slow and fast
(``tests/cases/model_*.json``), and all 42 pass: power-up to lock at 27.3, 28.0 and
28.7, then within 50 ppm of the word; power-up to lock at the word whose search target
lies half-way between two bands at vmid, once with fb's edges as the plant gives them
and once half a reference period later against the search's count windows (at tt the
search kept band 7 in one phase and band 6 in the other, and both locked); a trim that
can't change sign and an oscillator that can't reach the word (each flagged and never
locked), a new word outside the current band, a pinned control voltage (lock lost),
spread on and off at the next zero point, a too deep spread and a word whose spread
leaves 27.3 to 28.7 (both refused), and reset in every state.

With the trim after the first acquire, the logic bench's cases around the committed
plant cases (``signoff sim signoff/oro_spread.toml logic`` on the present RTL, model)
lock after power-up in 31.56 us at tt, 31.91 us at slow and 31.56 us at fast at each of
the three words, and again after a new word outside the band in 28.57, 28.92 and
28.57 us; the spread figures are unchanged. The table below is from the earlier
sequence, which trimmed before the search.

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
     - 30 uA current-steering pump with a dump amplifier, up source trimmed by a
       5-bit code (16 nominal), 0.5 pF trim capacitor in trim mode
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
     - Beta multiplier, V/R converter, ladder with vmid = vdd/2, vlow = 0.325 vdd,
       vhigh = 0.675 vdd
   * - comparator
     - vctrl tcap vmid vlow vhigh tap0 tap1 clk ibias out vdd vss
     - Tap 00 tcap against vmid, 01 vctrl against vlow, 10 against vhigh, 11 against
       vmid; preamplifier, StrongARM latch and hold latch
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
runs at every corner. It first measures the oscillator of its own corner (band, tuning
curve, the control input's capacitance and leakage, and the divider's delay). A
settling run then closes the loop from the preset with a 0.25 ns phase error, with
the bias, detector, pump, filter and comparator on transistors and a behavioural
oscillator and divider fitted to that measurement. The whole transistor core then
starts from the settling run's end state, is restarted by sync, and is closed on the
second fb edge after the restart with the modulator at the same point of its pattern.
Each run pauses past the first edge, places the second from it and the tank's period,
and moves the reference, the release of force and the modulator's gate there before it
resumes. A 30 ns run of the core, made beside the settling run, gives the lag that
trapezoidal integration puts on its tank with the core's own time steps, and the start
control moves by the difference from the tuning runs' lag (-5.34 mV at tt in the schematic
CI run at 0d5915a). At tt
one such run holds lock for
four 16-cycle windows, and at every corner another counts ten cycles after a 0.25 ns
step of the reference, which gives the count, the sign of the correction and the
power. The whole
loop from a phase error is ``make loop-full``, outside CI. Its run on the present
schematics (10250 s of processor time) locked from a 0.25 ns error at tt in band 6:
the last four 16-cycle windows of 2.4 us read -6.1 to -2.5 ppm, the first ten cycles
counted right with the right sign, and the core drew 7.66 mW. ``doc/lock_transient.png``
shows its vctrl and phase beside the loop bench's settling run (band 5) of the CI run
at 0d5915a.

Loop model
----------

The model in ``model/`` is sampled once a reference cycle. The pump's charge packet
comes from the measured detector-and-pump transfer, the filter is advanced exactly
between packets, and the oscillator integrates its tuning curve over the cycle. The
``model`` bench fits it at each corner from block runs made in the same run: the
tuning curves of all 16 bands (with the divider, output buffer and bias on the tank),
the lock point, Kvco and the control input's capacitance and leakage at 2.73, 2.80 and
2.87 GHz, the detector-and-pump charge over -9.5 to +9.5 ns, the pump currents over the
window and the trim step, R1, C1 and the drawn C2 from an ac run of the filter block,
the divider's delay, and the divider's highest input frequency over ratios 16 to 31.
The loop's C2 is the drawn part plus the control input at the lock point and the
wires, 3.27 to 3.55 pF with the drawn 2.0 pF in the model bench runs at the three corners.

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
the area and the static error before trim are not reported yet (the spread profile and
spectrum are in the Controller section).
