Design review
=============

The plan was read by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases by hand and reported the
faults they could show. The plan was then fixed. Nothing was simulated in the
review itself; the last column names the test or run that now covers each case,
or says plainly that the part is not built yet and the row stays in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Filter sized on the open-loop crossover. With Icp 80 uA, Kvco 150 MHz/V,
       R1 15.8 kOhm, C1 37.6 pF and C2 2.9 pF the closed-loop -3 dB bandwidth
       is 1.56 MHz at tt and 1.2 to 2.0 MHz over corners, with up to 2.2 dB of
       peaking.
     - serious
     - Icp 30 uA, Kvco 200 MHz/V, R1 20.7 kOhm, C1 56 pF, C2 2.4 pF. Zero
       0.14 MHz, crossover 0.68 MHz, pole 3.3 MHz, 66 degrees. Closed loop
       1.0 MHz at tt, 0.79 to 1.29 MHz over a 1.6:1 gain spread.
     - Model rows bandwidth_low, bandwidth_high and peaking of the ``model``
       bench at 2.73, 2.80 and 2.87 GHz at every corner, and the model tests
       against the analytic closed-loop response (``tests/test_model.py``).
   * - R2
     - Loop-gain spread of 1.9:1 to 2.7:1. A MOS varactor's slope falls to 0.6
       to 0.75 of its peak 0.2 V from vmid. Slow, 2.73 GHz, vctrl 0.2 V off
       mid gives 0.58 of nominal gain and 2.1 dB of peaking.
     - serious
     - Varactor slices with staggered gate biases hold Kvco within +-8 % over
       vmid +-0.15 V, and the band search keeps lock near vmid. Budget 1.45:1.
     - The ``vco`` bench prints Kvco of every band at vmid and over the
       window, and the ``model`` bench takes Kvco at each lock point for its
       bandwidth and peaking rows.
   * - R3
     - The band search can end on a band that can't reach the target (one
       count in 64 cycles is 1.7 band steps, and a binary search never
       revisits a bit). At slow the step grows to 33 MHz against about
       28.6 MHz of reach.
     - serious
     - Aim at the spread centre, count windows of 128, 128, 128 and 512
       cycles, then count the neighbour on the target side and keep the
       nearer. Fail beyond 4 counts in 512. Kvco 200 MHz/V gives 37 MHz of
       reach at slow.
     - ``rtl/band_search.sv`` and its Icarus bench (targets at band middles
       and edges at 27.3, 28.0 and 28.7, both count phases, beyond either
       end), and the ``logic`` bench's cases around the model (lock at 27.3,
       28.0 and 28.7, an oscillator that can't reach the word). A trial that
       read a code slow on a 128-cycle window is now caught by the half-window
       count of the next code; the random-phase sweep of the band search bench
       keeps a farther band at 10 of 123 targets, by at most 1.05 counts in 512,
       where two counts each within a count of the truth cannot tell the codes
       apart.
   * - R4
     - The lock detector reads 255, 256 or 257 at random because fb edges sit
       next to the sampling ref edge, and it never reports an error under
       0.39 %, such as a word written outside the current band.
     - serious
     - Read the count on the falling ref edge, accept a difference of one,
       flag loss from the fb minus ref count since lock (threshold 2), watch
       vctrl against two ladder taps, and search again on every write of the
       frequency word.
     - ``rtl/lock_detect.sv`` and its Icarus bench (fb locked with jitter,
       errors of 0.5, 0.39 and 0.1 %, slips of one and two counts, vctrl out
       of the window, wrong first decisions), and the ``logic`` bench's cases
       for a word written outside the current band and a pinned control
       voltage.
   * - R5
     - Static phase error reaches 37 to 40 ps at slow: the overlap delay grows
       from 250 ps to 410 to 480 ps, and the trim stops a whole code away.
     - serious
     - Bias the overlap delay from the pump reference to hold 250 to 300 ps at
       every corner, and trim in 1.5 % steps. Budget 24 ps at the worst
       corner.
     - The ``pfdcp`` bench prints the overlap at each corner. The ``trim``
       bench gives static_error at every corner and static_error_mismatch
       over 10 samples; the window mismatch at slow leaves static_error
       unmet (open item).
   * - R6
     - One trim code moves vctrl by only 5 to 6 mV over 64 cycles on the large
       C1.
     - minor
     - In trim mode the pump drives its own 0.5 pF capacitor, about 9 mV a
       code in 32 cycles.
     - The ``trim`` bench prints the drift per code on the trim capacitor
       (drift_per_code_mv).
   * - R7
     - A comparator sized for 1 mV sigma kicks back 10 to 40 fC, a -44 to
       -50 dBc spur on C2.
     - minor
     - Input preamplifier (kickback under 1 fC), clocked every cycle in trim
       and once every 256 cycles in lock.
     - The ``comparator`` bench prints the kickback charge.
   * - R8
     - The tank sits at vdd, above the common mode a CML pair needs at 1.14 V.
     - minor
     - AC-couple the first divider cell and the output buffer, and count the
       coupling parts in the tank.
     - The ``vco`` bench loads the tank with the real divider and buffer.
   * - R9
     - A 16-cycle mean at an arbitrary fractional word reads up to 4500 ppm
       from the modulator's phase steps.
     - minor
     - Run the lock rows at 28.25, whose pattern repeats every 8 cycles from
       cleared accumulators (see the departures below), so a 16-cycle window
       holds whole patterns.
     - The ``loop`` bench runs at 28.25.
   * - R10
     - The longest run exceeds 30 minutes: 2.6 us from a 0.5 ns error is about
       370 000 steps, and the loop bench also refits the blocks.
     - minor
     - Start from a settled band and control voltage with a 0.25 ns error, run
       2.4 us, and set the bench's minutes above the measured time.
     - The whole transistor loop still costs about two hours a corner, so the
       ``loop`` bench uses the specification's two runs (L1) and prints its
       processor and wall time by stage. The 2.4 us run is ``make loop-full``.
   * - R11
     - Quantisation jitter was put at 1.8 ps; it is 2.2 to 2.8 ps rms.
     - minor
     - Report it beside the random jitter, which the specification limits.
     - The ``model`` bench prints quantisation_jitter_ps beside rj_ps. Through
       the fitted loops the 28.25 pattern gives about 1 ps and the white
       model of a MASH 1-1 about 1.4 ps, below the budget's figure.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A slow part locked at -40 C and heated to 125 C with its band frozen
       needs more control reach than the taps allow: half a step, one count
       and half the spread already use 29 of the 37 MHz, so about 10 ppm/K is
       left for the tank's drift. Once vctrl passes a tap the clock is
       restarted.
     - serious
     - Budget the frozen-band drift over -40 to 125 C inside the tap-to-tap
       reach, with the varactor bias compensated if it is needed, and add a
       run that locks at one temperature extreme and moves to the other
       without a new search.
     - Still open. The vco bench reads a frozen-band drift of -42.7 to
       -73.4 ppm/K at tt and fast and -27.5 to -35.3 ppm/K at slow. The
       temperature walk (model, controller in Icarus, each corner's plant with
       that drift) loses lock from the highest search point at 109.1 C at tt,
       116.6 C at slow and 116.7 C at fast (open items temperature_walk and
       frozen_band_drift).
   * - S2
     - No transistor run changes p1 to p3 between periods, so a divider that
       takes a bit one period late (commands 28, 27, 28 divided as 28, 31,
       24) passes every row, lock_count included.
     - serious
     - The ``divider`` bench changes the ratio every period through 26 to 30
       (27-28-27 included) with the word timed as the modulator drives it,
       and counts the oscillator cycles of each period against its command.
     - Project row divider_ratio on the ``divider`` bench.
   * - S3
     - Turning spread on after lock skips the range check and the band
       search: a word of 27.35 with spread added sweeps below 2.73 GHz, and a
       mid-range word at slow leaves vctrl beyond a tap.
     - serious
     - Check the range on every write of the word, step, half period or
       spread enable, always search at the centre of a reserved 0.5 %
       down-spread, and refuse deeper spreads.
     - ``rtl/regs.sv`` checks every write of the word, step, half period and
       control on the configuration it would leave (its Icarus bench takes
       both ends of the range at one LSB), and the ``logic`` bench's cases
       refuse a too deep spread and a word whose spread leaves 27.3 to 28.7.
       Only a new word returns to the band search, since the search always
       aims at the centre of the reserved spread.

Review of the first loop
------------------------

The blocks, benches and loop deck of the first loop were read again, with a
few cases run at one corner outside the sign-off to confirm them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole transistor loop costs 2.9 s of processor time a nanosecond
       (about 680 MOS and 100 rppd), so 2.4 us at tt needs about 115 minutes
       against the bench's 80, and the lock figure never arrives in CI.
     - serious
     - The specification's two runs at every corner, a hold of four 16-cycle
       windows on the whole transistor deck at tt for the typical lock row,
       and the whole loop from a phase error as ``make loop-full`` outside CI.
     - Rows lock_typical (the hold run at tt), lock_corners, lock_count and
       lock_sign on the ``loop`` bench at tt, slow and fast, ``make
       loop-full``, and the CI time in the README.
   * - L2
     - The ten transistor cycles neither start in lock nor read the pump's
       sign: the tank starts from a 1 mV kick and the modulator from reset,
       and the charge was read at single points on a 32 mV 2f ripple (the same
       deck with no pump read -2.0 fC or +42.3 fC depending on the window).
     - serious
     - Pre-roll with the pump disabled, sync restart on a reference edge, the
       modulator at the same point of its pattern, a 0.25 ns step of the
       reference edge at the start of the counted cycles, and the charge from
       C1 and from vctrl averaged over whole tank periods.
     - Rows lock_count and lock_sign at every corner from the step run, and
       the charge tests of ``tests/test_loop_split.py`` (a known charge under a
       2f ripple, and ripple alone reading no charge).
   * - L3
     - The model would be compared with its own oscillator table, and a
       behavioural oscillator without the control input's 1.36 pF moves the
       step response by about 8 %.
     - serious
     - The behavioural oscillator carries the control input's measured
       capacitance and leakage, and the model is also compared with the ten
       transistor cycles after the 0.25 ns step.
     - The behavioural tank carries the control input's capacitance and
       leakage measured at the preset (figures control_capacitance_pf and
       control_leakage_na). The loop bench sweeps the detector and pump and
       runs the filter of its corner, and sets the sampled model beside the
       settling run and beside the ten cycles after the step, both read at
       the detector's inputs (row model_agreement, figures
       model_error_settling_pct and model_error_step_pct), with the tests of
       ``tests/test_loop_agreement.py``.
   * - L4
     - The oscillator and divider benches ran on ideal 10 uA bias currents,
       while the bias block gives 12.0 uA at slow and 9.0 uA at fast.
     - serious
     - Both benches instantiate the bias block.
     - Rows of the ``vco`` and ``divider`` benches, which run on the bias
       block at every corner.
   * - L5
     - The divider's CML tails sit in triode at 1.14 V, the chain does not
       divide at ss, 1.14 V, -40 C, and it was tested at only 1.067 times
       fast's top frequency.
     - serious
     - Tails of 2 um fingers at the diode's current density, a 120 uA
       converter, and the bench at 1.1 times each corner's top frequency.
     - Rows divider_ratio, divider_fb_high and divider_tail_margin at tt,
       slow and fast, rows divider_tank_tt_cold, divider_tank_slow_cold
       and divider_tank_slow_cold_high_supply on the tank at the cold
       crossings, and rows divider_tank_top_slow_cold and
       divider_tank_top_slow_cool near 2.86 GHz at ss, 1.14 V, -40 and
       -20 C. The first latch's tail is still 10 mV into triode at slow
       (open item divider_tail_margin).
   * - L6
     - The loop's preset was read inside the varactor bias's 32 ns time
       constant (350 ppm of drift by 100 to 125 ns, mean vctrl 3.4 mV above
       its set point).
     - serious
     - The loop bench reads each point after 150 ns or more, checks the drift
       between two windows, and fits against the measured mean vctrl.
     - The two local points either side of the lock point are read over
       three 33 ns windows from 150 to 250 ns, with a drift check between
       the last two (figure tuning_drift_ppm), and the tuning line goes
       through their measured mean vctrl. The settling run prints its
       start error against the preset (start_vctrl_offset_ppm).
   * - L7
     - A tap change of the window watch draws 19 to 38 fC from vctrl, about
       50 ps of output phase each time, and the taps are a fixed share of vdd.
     - serious
     - Nothing on the vctrl side switches in lock, and the taps sit a fixed
       voltage inside the window edges.
     - Built. The comparator's first stages are held on their inputs and
       the mux sits after them (comparator_window_charge,
       comparator_window_peak and comparator_window_decisions). The taps
       come from a Vbe and Delta Vbe current in rppd, 0.39 V from each rail,
       printed by the bias bench (bias_vlow_inside, bias_vhigh_inside and
       their crossing rows).
   * - L8
     - A frozen band drifts 31.5 ppm/K, 14.6 MHz over -40 to 125 C, and at
       slow the worst band-search point leaves 6.6 MHz of it unreached.
     - serious
     - Compensate the tank's drift in the oscillator, shown by a frozen-band
       drift figure and the temperature walk run.
     - Not built yet. The vco bench prints the frozen-band drift at every
       corner and the temperature walk runs at every corner with it, but the
       oscillator is not compensated and the walk loses lock between 109 and
       117 C; the open items frozen_band_drift and temperature_walk say so.
   * - L9
     - The detector inverts its gain at slow (two steps over -2 pi to +2 pi)
       and its zero-gain ratio there is 1.215 against 1.25.
     - serious
     - An arming latch on each input holds an edge that comes during a reset,
       and strong pull-ups make the idle state the detector's only DC
       solution. One inversion step is left at slow (open item
       pfd_no_inversion); a further latch that removed it on the ``pfdcp``
       bench held dn set from the operating point in the loop at fast.
     - Row pfd_no_inversion and pfd_zero_gain at tt, slow and fast on the
       ``pfdcp`` bench.
   * - L10
     - The varactors put 1.0 to 1.8 pF on vctrl, not 0.4 pF, and benches
       loaded vctrl with 0.35 pF, 0.4 pF or a fixed 2.4 pF.
     - minor
     - Every bench that touches vctrl loads it with the oscillator's control
       input or its measured capacitance and leakage.
     - The ``pfdcp``, ``filter`` and ``comparator`` benches load vctrl with
       the oscillator block held off, the ``vco`` bench drives vctrl through
       300 Ohm into a 1.0 pF C2, and the loop's behavioural tank carries the
       measured control input. The ``model`` bench takes C2 as the filter's
       drawn part measured on the filter block plus the control input at
       each lock point. The drawn C2 stays at 2.0 pF, since the tt hold run
       missed its row with 1.0 pF (open item c2_budget).
   * - L11
     - The reference spur row is met on the untrimmed schematic pair with a
       fixed 200 MHz/V and 0.35 pF.
     - minor
     - The row's figure comes from the trimmed pair with the measured Kvco and
       C2.
     - The trim and the drawn pair are not built yet. The row stays met on
       the schematic and the open item ref_spur_extracted holds it for the
       trimmed, extracted pair.
   * - L12
     - Varactor leakage into vctrl (0.5 to 14 nA) is not trimmed, about 5 ps
       of static error at 125 C.
     - minor
     - The trim and static error benches load vctrl with the oscillator's
       control input.
     - The ``pfdcp`` and ``trim`` benches load vctrl so, and the static
       error is read with the control input's leakage included.
   * - L13
     - The bias compliance sweep stopped at 0.8 V while the output buffer's
       bias node sits at 0.846 V at slow.
     - minor
     - Sweep to 0.9 V.
     - Row bias_compliance on the ``bias`` bench, now over 0.3 to 0.9 V.
   * - L14
     - The duty arithmetic of the buffer deck and the start-up and compliance
       measures of the bias deck had no tests, and the bias deck accepted any
       positive current.
     - minor
     - Bound each current, and test the arithmetic on inputs with a known
       answer.
     - Rows bias_ib_pfd, bias_ib_pump, bias_ib_vco, bias_ib_div, bias_ib_cmp,
       bias_ib_buf and bias_power bound each current from both sides. The
       arithmetic moved into ``benches/bias_measure.py`` and
       ``benches/buffer_measure.py``, whose tests use known start times,
       duties and currents.
   * - L15
     - Open-item reasons blamed a loaded machine and a 3600 s limit, while the
       run needs 115 minutes at any load.
     - minor
     - Every reason in ``signoff/pending`` states what was measured.
     - ``signoff/pending``, read line by line against the runs it cites.

Review of the model, controller and loop benches
-------------------------------------------------

The netlists, benches, model and logic were read again, and the plan changed with
it (the trim at the lock point, the sequencer's faults, the comparator in lock). The
N rows come from a reading of that change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The vco and model benches read the band tuning runs, and the model and
       loop benches the detector-and-pump sweep and filter run, that another
       bench of the sign-off run made.
     - serious
     - Every bench makes its own runs in its own folder.
     - Built: the vco, model and loop benches make their own runs, and
       shared_runs is gone. Their processor time and the CI time are in the
       README and the open items ci_time and loop_bench_time.
   * - M2
     - After trim the static error is a few ps at vmid but 46 to 128 ps at vdd
       - 0.35 V, because the dump follower leaves po and the up cascode enters
       triode at the top.
     - serious
     - A follower that tracks po over the window, the trim at the lock point,
       tcap held at vctrl.
     - pump_window_charge and pump_dump_offset at every corner on the
       detector-and-pump bench: the net charge at zero error at code 16 moves
       by 0.19, 0.21 and 0.26 fC a cycle over the window at tt, slow and
       fast, and dump stays within 6.4, 8.3 and 5.8 mV of po (schematic).
       The static error bench reads 45.9, 38.1 and 17.2 ps after one trim at
       0.35 V (schematic, outside CI); static_error stays pending.
   * - M3
     - The detector loses an edge near +2 pi at slow while sr is low.
     - serious
     - Clear the arm in the three gates after sr falls and, while its side
       waits alone, as long as sr is low; the pump enable clears the output
       latches and disarms a high input.
     - Not in the design. The revision met pfd_no_inversion at tt, slow,
       fast and ss, 1.14 V, -40 C on the ``pfdcp`` bench with the earlier
       pump, but beside the revised pump it missed pfd_zero_gain at slow
       (1.319 against 1.25), so the detector before it stays, with its one
       inversion step at slow (design failures, Detector, Three-gate arm
       clear with the pump enable); the row stays pending.
   * - M4
     - make loop-full places and reads the phase after the logic's buffer, and
       fits the model at the model bench's lock point.
     - serious
     - Place and read at fb_div, and fit the model at the run's own band and
       control.
     - Built. Its run on a clone at 05c5274 locked at tt within 0.79 ppm,
       and the model fitted at the run's band and locked control followed
       it within 12.8 % of the step, against 39 % for the fit at the model
       bench's lock point.
   * - M5
     - Each tap change of the window watch draws 19 to 38 fC from vctrl.
     - serious
     - Two input stages, one held on each tap, chosen after the preamplifiers.
     - Built after two recorded attempts (design failures, Comparator):
       three first stages held on vctrl and vlow, vctrl and vhigh, and tcap
       and vctrl, each with its own second stage, and the mux after them.
       Covered by comparator_window_charge. At slow its PMOS stage needs a
       third clock, so comparator_decisions and comparator_decision_time
       miss there (open items). The model bench runs one window check of its
       own and prints the spur it makes in the sampled loop
       (window_watch_spur, -96.7 dBc at tt); lock points near a tap are not
       taken through the model yet (open item window_watch_spur).
   * - M6
     - A stopped reference leaves locked and out_en high.
     - serious
     - A watchdog on fb drops them and restarts the search when the reference
       returns.
     - Built (rtl/ref_watch.sv); its Icarus bench stops the reference for 2 us
       at two phases, and the controller case reference_stopped_in_lock stops
       it for 2 us in lock around the plant at every corner: locked and out_en
       are low 0.5 us into the stop, and the search and lock follow with the
       trim kept.
   * - M7
     - ACQUIRE has no time-out and losses repeat without limit.
     - serious
     - An acquire timer of 16 windows and a third loss within 1 ms stop in
       FAILED with lock_fail.
     - Built in rtl/sequencer.sv and tried by its Icarus bench. Around the
       plant, override_band_0_fails reaches FAILED with lock_fail (by the
       acquire time-out at tt and fast, by three watch losses at slow, where
       band 0 meets 2.8 GHz below the window), and lock_point_beyond_high_tap
       and lock_point_beyond_low_tap reach FAILED on the third loss.
   * - M8
     - Override changes mid-sequence bypass or break the trim.
     - serious
     - An override change acts as a new word; override writes wait while the
       trim or search runs.
     - Built in rtl/regs.sv and rtl/sequencer.sv and tried by their Icarus
       benches; around the plant, override_cleared_in_lock searches and trims
       before it locks again, and override_written_during_trim shows the write
       waiting (STATUS bit 8) until the trim ends and then taking effect.
   * - M9
     - The worst power-up path reaches about 40 us, and the lock time row took
       one easy path.
     - serious
     - Reuse the last trial's count; a worst path in the lock time row.
     - Built. A chosen code was a trial that read fast, so no band is counted
       twice. The lock time row takes the three words and the worst path (the
       balance half a code inside the trim's 16 steps, a target half-way
       between two bands, fb in phase and half a period late, and the bands
       slowed or sped up by 0.7 of a step while the search counts its chosen
       code). When both long counts fall on one side of the target the search
       counts the next code over 256 cycles and doubles the count in place of
       a third long count, so the slowest path locks in 39.70 us (logic bench
       at each corner, model, cases lock_worst_path_drift_in_search and
       lock_worst_path_speed_up_in_search).
   * - M10
     - The divider's CML tails run out of headroom at slow, and the chain
       does not divide at ss, 1.14 V, -40 C.
     - serious
     - A constant-swing bias from a V/R converter on an rppd copy of the load.
     - Two attempts recorded (design failures, Divider). The second gave 55
       to 80 mV at slow in scratch runs but counted words with p0 set one
       cycle long, so neither is in the design, and divider_tail_margin stays
       pending. Half of the divider's bias now comes from the V/R converter,
       and the rows divider_tank_* hold the cold crossings.
   * - M11
     - No bench reads the static error with mismatch in this configuration.
     - serious
     - A static error bench at every corner with ten samples, each run under 5
       minutes.
     - The trim bench (benches/static_error.py,
       tests/test_static_error_measure.py) runs the trim and the static error
       in one ngspice process a corner or sample, at every corner and with
       the ten samples in CI, with the comparator clocked from the reference
       through a buffer and the lock points at reltol 1e-4. In the clean-clone
       CI run at 7c7083f static_error reads 9.0, 19.2 and 6.1 ps, met, and
       the stretch row static_error_untrimmed 49.0 ps, missed;
       static_error_mismatch misses in samples 3 and 8 (43.5 and 51.0 ps)
       after three recorded attempts (design failures, Trim), and a run costs
       362 to 506 s of processor time, over 5 minutes (open item
       trim_bench_time).
   * - M12
     - The plant's window taps are wider than the silicon's.
     - minor
     - Taps from the bias bench into the case files, and a case 10 mV beyond a
       tap.
     - Built: tests/cases/make_model_case.py reads the taps from the bias
       bench's figures, and the cases lock_point_beyond_high_tap,
       lock_point_beyond_low_tap and lock_point_inside_high_tap put the lock
       point 10 mV beyond and inside a tap.
   * - M13
     - CI installs into a Python that pip may refuse.
     - minor
     - A virtual environment under build/, first on PATH.
     - Built in .ci/run and the Makefile's set-up; the clean-clone CI run uses
       it.
   * - M14
     - The whole-loop and trim configurations include the locked limits.
     - minor
     - Their own corners and no locked rows.
     - Both configurations have their own corners and hold no rows: the
       whole-loop one runs at tt, and make trim takes its corner from the
       command line.
   * - M15
     - fractional_spur and static_error_untrimmed print nothing.
     - minor
     - Build them or list them.
     - fractional_spur is printed by the model bench from the sampled model
       (tests/test_spur.py); static_error_untrimmed is printed by the static
       error bench (+28.9 ps at tt without mismatch) but has no sample run
       yet.
   * - M16
     - Texts that the files do not bear out.
     - minor
     - Correct each.
     - The pending header and CI's aim of 30 minutes are corrected, and the
       comparator bench gives its reason for Gear (design failures,
       Comparator, Time step on a falling clock edge). The detector's comment
       is not corrected yet.
   * - N1
     - A watchdog that samples ref's level with fb aliases in lock.
     - serious
     - A two-bit Gray count of ref through two fb flops.
     - Built; the watchdog's Icarus bench and the controller cases
       hold_1ms_fb_with_ref, hold_1ms_fb_0_2ns_late, hold_1ms_fb_0_2ns_early
       and hold_1ms_fb_5ns_late (1 ms in lock at 28.0 around the typical
       plant) see no loss.
   * - N2
     - One vctrl gate left on does not stop the watch's kick.
     - serious
     - Two input stages, one on each tap, and a row on the peak change of
       vctrl.
     - Built (see M5). No device on vctrl changes state on a tap change;
       covered by comparator_window_peak.
   * - N3
     - Trimming again at every point of the static error bench hides the
       window.
     - serious
     - One trim at the lowest lock point, the error read at three points.
     - The static error bench trims once at 0.35 V and reads the error at 0.35 V,
       vmid and vdd - 0.35 V (-5.4, -9.0 and -3.1 ps at tt, clean-clone CI run
       at 7c7083f). The row on the
       change of the untrimmed net charge over the window is
       pump_window_charge of the detector-and-pump bench.
   * - N4
     - A trim capacitor released once lets the steps' drifts add up.
     - serious
     - Hold it at vctrl for three cycles before every integration.
     - Built: the trim logic and the plant hold tcap at vctrl for three
       cycles before each integration and compare it with vctrl, the pump
       holds tcap at its output outside trim, and the comparator's trim tap
       compares tcap with vctrl; the trim logic's Icarus bench and the logic
       bench pass. make trim ran at tt with the revised pump and chose code
       18, four from the static error bench's 14 (open item
       trim_code_agreement).
   * - N5
     - The lock time budget left out the first lock flag.
     - minor
     - Count it.
     - Counted. Around the present plant, whose trim now balances the
       measured net charge at zero error, the logic bench locks in at most
       34.66 us at the three words and 39.70 us on the slowest worst path,
       under 40 us (logic bench at each corner, model).

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Departure and reason
   * - Modulator pattern at 28.25
     - The plan says the pattern repeats every 4 cycles. From cleared
       accumulators it is 28, 28, 29, 28, 28, 29, 28, 28 and repeats every 8,
       because the second accumulator gains 1.5 every 4 cycles. A 16-cycle
       window still holds whole patterns, so the lock rows stand as planned.
   * - Filter preset
     - The preset switch ties C1's plate to vmid, not vctrl. Through R1 the
       preset would need 6.4 us to settle within 1 mV; on C1 it takes 1.5 us
       at tt and 1.8 us at slow.
   * - Tap ladder
     - 16 kOhm in all (4 kOhm seen at vmid), not a few hundred kOhm, so that
       vmid can charge C1 within the preset time. It costs about 75 uA.
   * - Divider bias
     - Half from the beta multiplier and half from the V/R converter, with
       latch tails at 24 times the reference, not a constant-swing replica.
       On the beta multiplier alone the first cell stopped dividing at -40 C
       and 1.14 V.
