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

Today the controller holds the modulator and the pump trim (``rtl/trim.sv``). The trim
forces equal detector inputs, switches the pump onto its 0.5 pF trim capacitor, presets
it to vmid for 2 cycles, lets it integrate for 32 and reads the comparator, stepping the
up source one code until the decision changes sign (fail after 16 steps). The
sequencer, band search, lock detector, registers and triangle generator are not built
yet, and ``signoff/pending`` lists them.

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
control moves by the difference from the tuning runs' lag (5.34 mV at tt in the schematic
CI run at db8dfb8). At tt
one such run holds lock for
four 16-cycle windows, and at every corner another counts ten cycles after a 0.25 ns
step of the reference, which gives the count, the sign of the correction and the
power. The whole
loop from a phase error is ``make loop-full``, outside CI.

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
the area, the static error before trim and the spread profile are not reported yet.
