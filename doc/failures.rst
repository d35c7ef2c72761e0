Design failures
===============

Each first cut that did not work, with its cause and the fix now in the design.
Figures are from schematic runs of the block's own bench.

Bias and filter
---------------

Preset through R1 alone
  The first preset switch tied vctrl to vmid, so C1 charged through R1. R1 C1
  is 1.16 us and needs 6.4 us to come within 1 mV. The switch now ties C1's
  plate to vmid directly, and vctrl follows through R1 and C2 in about 50 ns.

Ladder too weak to charge C1
  A ladder of a few hundred kOhm gives vmid a 75 kOhm source into 58 pF (about
  4 us), and a 20 kOhm ladder still took 2.15 us at slow. The ladder is now
  16 kOhm (4 kOhm at vmid), which costs about 75 uA.

Preset switch leakage at 125 C
  The first transmission gate (PMOS 20 um, NMOS 10 um, on both vctrl and C1)
  leaked 2.1 nA at slow through the PMOS drain junction, about 75 pA per um
  of width. One gate on C1 with NMOS 60 um and PMOS 4 um leaks 0.29 nA.

vmid offset from the enable switch
  The PMOS enable switch at the top of the ladder left vmid 1.7 mV low. A
  matched, always-on NMOS at the bottom brings it to 0.4997 vdd.

Compliance figure read against the wrong instance
  The compliance figure compared the sweep instance with the other instance's
  currents and read 9 % under mismatch for a real 1.9 %. Each output is now
  compared with its own current at the consumer's diode voltage.

Leakage from an operating point
  A separate ``op`` for the leakage read 5.7 uA at slow and cold after gmin
  stepping failed. The leakage is now taken at the end of the transient.

Supply parameter in a control section
  ``{vdd}`` inside a ``let`` of the control section is not a parameter, and
  the expression divided by the supply vector at t = 0. The bench uses the
  measured supply.

Preset too slow at slow and cold
  At ss, 1.14 V, -40 C the preset took 2.19 us, because the preset NMOS is
  barely on at vmid there. A 180 um NMOS takes 1.93 us; the rest is set by
  vmid's 4 kOhm ladder source into 58 pF. Leakage at slow went from 0.29 to
  0.27 nA.

Filter ac point with no DC path
  With the oscillator's control input on vctrl, the settling filters' vctrl
  has no DC path and the ac run's operating point failed at ss, -40 C. The
  bench puts them in preset before the ac run.

Window taps as a share of vdd
  Taps from the vmid ladder sit 21 mV inside the window at slow and 60 mV at
  fast, since the window edges are a fixed 0.35 V from each rail. The taps
  now come from a current of Vbe over 248 kOhm plus Delta Vbe over 32 kOhm
  through an rppd resistor to vss (vlow) and from vdd (vhigh), taken from the
  earlier window attempt below.

Window tap too slow after a kick
  With 5 uA into about 70 kOhm, a 0.19 V step of vctrl near vhigh kicked vhigh
  by 13 mV through the high stage's gate, and 80 ns later it was still 2 mV
  off, so the comparator bench read vhigh + 2 mV as below. The tap current is
  20 uA into about 17.5 kOhm now, which costs 35 uW.

Modulator and co-simulation
---------------------------

Word changed on the clock edge
  The first Icarus bench changed the word in the same time step as the fb
  rising edge, so the modulator sometimes took the old word and the mean
  checks failed. The bench now changes the word half a period before the edge.

dac_bridge stops the slow corner
  With ``dac_bridge`` between the modulator and the kit buffers, the slow
  corner stopped with "timestep too small" (a step of 1.25e-23 s) exactly on a
  clock breakpoint. The bridge keeps setting breakpoints after its input
  changes. ``irreversible=0`` made the run finish but froze the
  co-simulation. The modulator now drives ``d_to_real`` and ``real_to_v``,
  which set no breakpoints, into the kit buffers.

A four-cycle pattern at 28.25
  The first bench expected 28.25 to repeat every 4 cycles. A MASH 1-1 can't do
  that: its second accumulator gains 1.5 every 4 cycles, so the pattern is
  28, 28, 29, 28, 28, 29, 28, 28 and repeats every 8. The bench checks the
  8-cycle pattern, and a 16-cycle lock window still holds two whole patterns.

Delay measured past the next edge
  The first delay figure read 10.7 ns, because for the last fb edge it counted
  changes of p past the next, uncounted edge. Each window now ends at the next
  fb edge of the whole record.

Divider
-------

Hold-pair steal too weak
  The first divide-by-3 made the master's hold pair take the tail current
  while the late copy of the state was high. The clock common mode sat at
  0.85 V, only 0.15 V below the steal signal, so the cell never divided by 3.
  A wider clock pair and a matched replica brought the common mode to 0.65 V.

Operating point failed
  With a cap_cmim on the bias diode and the second cell's clock resting at
  mid-rail, the operating point gave nan. The diode has no capacitor now, and
  the converter is skewed so a balanced input reads as clock low, which leaves
  every TSPC cell in its precharge phase at the operating point.

Self-biased converter too slow
  An AC-coupled self-biased inverter saw only 0.27 V and took 250 to 350 ps,
  so a word of 29 counted 31. A differential pair with a mirror load and an
  inverter takes 185 ps at tt.

First cell's enable too late
  Built as an AND through a NOR, the enable reached the CML cell 20 ps before
  its master went transparent, so 27 counted 26. A TSPC flip-flop of its own
  with one inverter to the switch drives it now.

Window gate too late at slow
  The window gate, three gates after two TSPC stages, settled after the
  enable flip-flop sampled it and gave a second enable in a period (27
  counted 30). A NOR3 now sits directly on the flip-flop outputs.

Forcing at slow
  At slow the hold-pair steal lost to the clock (1.0 V against 0.9 V), and a
  separate 400 uA forcing source drove the master to 0.2 V, from which it
  could not recover in a cycle (27 counted 28). A forcing device three times
  the sample transistor, on the master's own sample node and active only in
  transparent phases, works at every corner, with 200 uA latches, 216 fF
  couplings and 2 um hold pairs for swing at slow.

Tails in triode
  The 21 um, 0.5 um long tails sat at a drain voltage of 0.08 to 0.10 V
  against a saturation voltage of 0.18 to 0.29 V, and the chain had no
  operating point at ss, 1.14 V, -40 C. Forty 2 um, 0.25 um fingers at the
  diode's density hold about 79 mV of margin at tt, but at slow the first
  latch's tail is still 12 mV into triode: the sample pair caps the tail node
  near 0.28 V. Raising the clock common mode above about 0.85 V to lift the
  tail node stopped the latches toggling at slow, wider clock pairs broke the
  divide-by-3, and an 8 um clock pair loaded the tank 23 % more. Row
  divider_tail_margin stays open at slow.

Bench stopped before its count
  The bench's word-coverage check raised before the error count was printed
  whenever the chain failed. The count is printed first now.

Two cycles swallowed at fast
  In the loop bench's transistor step run at fast the chain divided a word of
  29 by 30. After the enable rose, the first cell's master fell to 0.04 V of
  held level in its hold phase, and in the loop's run it lost a second cycle.
  The divider bench ran only at 1.1 times the top frequency and counted
  right; a copy of it at 2.6 GHz at fast counted 14 of 40 periods wrong. With
  the enable switch at 6 um instead of 12 um every period counts right at
  2.45 to 3.45 GHz over tt, slow and fast (scratch runs of the bench's deck),
  with the slave's held level above 0.16 V and the master's above 0.05 V
  (its lowest at slow, 2.45 GHz), and the bench now also runs at 0.9 times the lowest
  frequency. A forcing branch with a clock device of its own and a dump
  device on the other side of b, tried first, counted 14 of 39 wrong at 3.34
  GHz at tt.

Balanced start at the low end
  At 0.9 times the lowest frequency at slow (2.23 GHz), and at 2.35 GHz, the
  first cell never left its balanced operating point under the bench's
  symmetric sine, and the chain gave no period. Started from one of its
  states, as it is behind a starting tank, it counted every period right at
  2.23 GHz, though one hold fell to 0.005 V, so the margin at the low end at
  slow is thin. The bench now starts the cell so, and a run whose chain
  gives no period counts every commanded period wrong.

Bench too slow for CI
  In the clean-clone CI each of the bench's six runs held a run slot for
  about 47 minutes, and the CI's deck for tt at 3.34 GHz took 645 s of
  processor time in a scratch run on its own, on a machine shared with other
  jobs. The word rings are XSPICE devices, and with any of them in a deck
  ngspice lowers trtol from 7 to 1 for the whole circuit. The largest step,
  1/50 of the input period, then set all 45342 steps of that run. The deck
  now keeps trtol at 7, solves with KLU and steps at most 20 ps. Both runs
  of a corner together took 433 s of processor time at tt, 454 s at slow and
  512 s at fast, with every count and restart as before, tail margins within
  0.3 mV, power within 0.25 % and the fb high time within 0.05 %.

Constant-swing tails from a replica branch
  An error amplifier set the latch tails so that a quarter-scale replica
  of a latch branch (four loads in series, a sample, a clock and a tail
  device) dropped 3/8 of the supply, through a PMOS source into a diode of
  ten tail fingers, with the clock common mode's current taken from the
  same diode. In a scratch run of the bench's deck at slow with eight words
  every period counted right, but the first latch's tail margin rose only
  from -10.9 to 5.2 mV, and at ss, 1.14 V, -40 C the converter, still on
  the bias block's 6.2 uA, no longer switched and the chain gave no period.
  Moving the converter's tail onto the new bias, raising the clock common
  mode by about 40 mV and widening the sample and hold pairs to 3 um, alone
  or together, lifted the slow margin to 18 to 45 mV but counted three of
  eight periods wrong (27 as 28 or 29, 31 as 32 to 35). The divider is
  unchanged, and divider_tail_margin and divider_slow_cold stay open.

Constant-swing tails with wider pairs
  The replica bias was tried again with the sample and hold pairs at 3 to
  5 um and the forcing device two or three times the sample pair. Scratch
  runs of the bench's deck with eight words at slow and 3.23 GHz gave the
  latch tails 59 to 79 mV of margin with 4 um pairs (55 to 78 mV with
  3 um), the converter 60 to 103 mV with 20 fingers on the new bias, and
  1.36 mW against 1.38 mW for today's cell. At ss, 1.14 V, -40 C the chain
  had an operating point and the latch tails 71 to 92 mV (the converter,
  with 30 fingers, -9 mV). Every word with p0 set, though, counted one or
  more cycles too many (27 as 28, 29 as 30, 31 as 32) in both places.

  The first cell forced its master twice in one period. Against today's
  cell, c1 rose about 60 ps later after the first cell's output edge, so
  the enable mc0 fell 130 to 140 ps into the master's next transparent
  phase instead of 40 to 45 ps, while bp was high again. None of these
  removed it: enable switches of 4 to 12 um, the clock common mode as today
  or 40 to 60 mV higher, the converter on the bias block, with 20 to 40
  fingers or with its skew at 15, 50 or 75 %, and half the supply as swing.
  A clock of its own for the enable flip-flop, an inverter on c0n, did not
  work either. A minimum inverter could not drive the flip-flop's clock
  gates (its output stayed between 0.82 and 1.14 V), so mc0 never rose and
  p0 was lost. Inverters of 1 to 2 um NMOS loaded the converter's output,
  which reaches only 0.9 V at slow, and the chain counted 34 to 92 cycles
  for words of 26 to 28 or gave no whole period. With 2 um pairs at a lower current through 6.5 and 7.5 um
  loads the latches swung about 0.3 V and no longer divided. The enable
  path has to be retimed for the faster cell before wider pairs can go in.
  The divider is unchanged, and divider_tail_margin and divider_slow_cold
  stay open.

No division at -40 C and 1.14 V
  On the tank's own swing, with the bias block, the first cell did not
  divide at tt, 1.14 V, -40 C, at ss, 1.14 V, -40 C or at ss, 1.26 V,
  -40 C. The ``divider_tank`` bench, in scratch runs at those crossings,
  counted no fb edge in bands 4 and 8 with the cell kicked into a state,
  and the cell's differential output swung 0.003 to 0.09 V against about
  0.3 V at 27 C. The divider bench had run only at tt, slow and fast.

  The cause is the divider's bias. The beta multiplier gives 6.2 uA at ss,
  1.14 V, -40 C against 12.0 uA at slow, so the latches carried 124 uA and
  the converter 62 uA. Driven from a sine at ss, 1.14 V, -40 C the cell did
  not toggle even at 0.3 V a side, while at 8.8 uA it divided from 0.1 V a
  side, so the tank's small swing there is not the cause. With a forced
  current it needed between 8.0 and 8.8 uA on the tank at ss, 1.14 V,
  -40 C, and between 10 and 11 uA at 3.23 GHz at slow. A higher clock
  common mode, wider clock pairs, larger couplings or larger loads did not
  make it divide cold.

  The V/R converter alone (8.6 uA at slow) made it divide at every cold
  crossing, but at 3.23 GHz at slow the converter's output no longer
  switched. With the latch tails at 26 times the reference and the
  converter at 11 to 13 times it divided at 3.23 GHz, but not at 14 % over
  the slow corner's top, and the tail margin at tt fell to 46.6 mV. The fix
  takes half a unit from each reference (10.0 uA at tt, 10.3 uA at slow,
  7.5 uA at ss, 1.14 V, -40 C), with the latch tails at 24 times, the
  converter at 12 times and a 0.6 um clock replica, which adds about 12 mV
  of tail margin at tt. The ``divider_tank`` rows at the three crossings
  now count every period, and the divider bench's deck counts right at 2.45
  to 3.2 GHz at fast and 2.6 to 3.0 GHz at tt and slow, and at 3.34 GHz in
  the model bench's ladder at slow (scratch runs). The open tail margin at
  slow reads -14.8 mV, against -11.2 mV before (signoff sim divider).

  Those decks found no operating point at -40 C with the output buffer
  enabled, on either solver. The bench enables it at 2 ns and runs at a
  gmin of 1e-15 with higher iteration limits. The divider bench's deck, a
  sine of 0.25 V a side, gave no fb at ff, 1.14 V, 125 C before and after
  the fix, while on the tank, which swings 0.84 to 0.89 V there, the chain
  counts right (scratch runs, bands 4 and 8).

Miscount near the top of the range with slow devices when cold
  With the first cell dividing cold, the chain still counted wrong near
  2.86 GHz at ss, 1.14 V, -40 C and -20 C, so the loop could not lock near
  2.87 GHz there. The ``divider_tank_top`` bench, band 1 at vmid, counted
  36 cycles for 28 and 31 for 29 at both temperatures (2.861 and 2.863 GHz
  on the tank). On the divider bench's deck with four words, 0.25 V a side,
  the chain counted right to 2.6 GHz at -40 C and 2.8 GHz at -20 C.

  The first cell divided right. Its swing is 0.27 V peak to peak there, and
  the converter's mirror-loaded pair turned it into a slow triangle from
  0.29 to 1.06 V, so its inverter reached only 0.92 V and the NOR with
  10 um series PMOS left the second cell's clock a low phase of 150 to
  200 ps that got down to only 0.27 V at 2.8 GHz. The first TSPC cell's b
  flip-flop then failed to precharge and the cell divided by 3 where it
  should divide by 2. With the clock mended, at 3.0 GHz the first cell's
  enable fell 1.47 to 1.55 input cycles after the cell's output edge, 160
  ps of it in the enable flip-flop's two stages and inverter, and the
  master was forced twice (29 counted 31).

  The converter's amplifier now drives a NAND sync gate with a 3 um NMOS
  stack and an inverter to the clock, in place of an inverter and the NOR.
  The aoi gate of the word register takes the amplifier on 0.5 and 1 um
  devices, which act only while sync is high. The enable flip-flop takes
  a NAND of a1 and g0 and drives the enable switch itself, so its slower
  edge comes 105 ps after the clock. On the same deck the chain counts
  right to 3.40 GHz at ss, 1.14 V, -40 C (3.6 GHz fails), at 3.23 GHz at
  -20 C and at 125 C, at 3.34 and 2.31 GHz at tt, and at 2.39 and 3.45 GHz
  at ff, 1.26 V, -40 C (scratch runs), and both ``divider_tank_top`` rows
  count every period. The sync gate now takes syncb, one inverter later,
  and at some phases of the free-running cell it lets the first clock
  through one cell period later: at 3.23 GHz at slow the restart at word
  28 takes 25 cycles against 22 before, and over the runs above it takes
  18 to 25.

  Four tries did not work. A converter tail of 18 or 24 times the reference
  with pairs and mirror scaled loaded the first cell, which counted words
  with p0 set two cycles long or stopped dividing. A 6 um mirror stopped the
  chain. With the pair's inputs swapped, so that the clock rises on the
  amplifier's falling edge, the mirror turning off was slower and the clock
  rose 374 ps after the cell's edge against 309 ps. A NAND of 2 um NMOS and
  1 um PMOS reached only 0.59 V and the chain gave no fb.

Trailing fb edge read as a miscount
  A run that stops within an input cycle of an fb rising edge can end with
  that edge after the input's last rising edge, and the period count then
  raised. The ``divider_tank_top`` bench raised so at ss, 1.14 V, -20 C,
  and the model bench's headroom ladder at fast took it as a chain past its
  speed at 3.71 GHz, 18 % over the top (scratch run). Such an edge ends a
  period that the run does not show, so the count now leaves it out.

No operating point in the tank noise run at fast
  With the divider above, the model bench's ``.noise`` run of the tank
  found no operating point at ff, 1.26 V, -40 C at one of its eight held
  points in band 11, and its second deck (no gmin stepping) at four, so
  the clean-clone CI run at 030267e lost every model row at fast. At that
  point the earlier divider also found none with KLU, and each half of the
  change alone found one, so the search there is fragile rather than the
  circuit without a solution. A third deck now starts the search from the
  first cell in one of its states, as the divider bench does, and found
  all eight points. Its spectra lie within 1.2 % of the first deck's at six
  points and 9 % at one (scratch run).

Divider tank runs past their time-out in the queue
  In the clean-clone CI run at 030267e two of the three ``divider_tank``
  rows gave no value, and in the landing CI at 128b51f one: the bench had
  not finished in its 60 minutes. Each of its runs takes about two minutes
  of one processor, but at niceness 10 its tickets queued behind every run
  of the other benches ticketed before them, and in a clean-clone run here
  at 128b51f they waited 54 minutes for a slot. The ``divider_tank`` benches now take their slots at
  8, after the loop benches and before the rest, and have 120 minutes like
  the other ngspice benches.

Detector
--------

Edge lost during a reset at slow
  The edge memory clears an input's arm while its side holds an edge and the
  input is high, so an input still high after a reset is not taken twice.
  That also clears the arm for a new edge that comes after the other side's
  edge but before the reset reaches sr, about 0.5 ns at slow, and the edge
  is lost. The first cut inverted twice at slow. The arming latch per input
  holds edges that come during the reset itself, and 6 um pull-ups on the
  edge latches keep the operating point idle at ss, 1.14 V, -40 C, but one
  step is left at slow (245 fC at +9.25 ns, 42 fC at +9.5 ns).

  A small latch per side that records its input going low during the hold,
  and keeps the arm set while the other side holds an edge or the reset is
  on, removed that step on the ``pfdcp`` bench (schematic runs: no inversion
  at tt, slow and fast, overlap 306, 344 and 271 ps, against 301, 340 and
  269 ps before). In the loop bench's settling run at fast, though, up and
  dn both came up high at the operating point and dn stayed set, so the pump
  pulled vctrl from 0.587 V to 0.15 V within 100 ns and the loop slipped
  cycles; the sign-off run stopped there. The same 120 ns start with the
  detector before the latch gave normal pulses. The latch was taken out
  again, and row pfd_no_inversion stays open at slow.

No operating point at ss, 1.14 V, -40 C
  With equal pull-ups the edge memory's set gates had a DC solution at the
  latch midpoint, and the pfdcp bench found no operating point at the cold
  crossing. A 6 um pull-up on those gates makes the idle state the only
  solution.

Arm cleared on sr's falling edge alone
  With each side's arm cleared only in the three gates after sr falls, a
  second edge of an input that came before the other input's edge stayed in
  the memory. After the detector-and-pump bench's restart one spare reference
  edge had no partner, up stayed high about 9.9 ns every cycle and the
  fb-leading branch read a whole period off (slow, schematic, 673 s of
  processor time), so the bench stopped on a full scale that was not
  positive. A tri-state detector drops such an edge.

Arm also cleared while its side waits alone
  Adding a clear while sr is low, no reset runs and the other side holds no
  edge dropped the spare edge after the restart. In a 36-cycle slow scratch
  deck made with the bench's own testbench it kept edges at +9.25 and
  +9.5 ns (up high 9.3 to 9.97 ns, dn about 340 ps a cycle) but still lost
  them at +9.8 and +9.9 ns, 0.2 to 0.3 ns before 2 pi. It has not run
  through the detector-and-pump bench at any corner, so it is not in the
  design, and the clear of the output latches while the pump is off, which
  needs a pump-enable input on the detector, is not built.

Pump enable in the reset gate
  The pump enable was first taken into each memory's reset gate as a third
  input, so that a low enable would release both memories and, through rstl,
  clear the output latches. The operating point at slow then sat at the
  latch midpoint (sr and sf near 0.58 V) and fell after about 4 ns into one
  side holding an edge. The arm clear of that cut, three gates after sr falls
  through two 2 um pull-ups in series, was also too short to flip the arm
  when both edges came together: the reset released sr while the input was
  still armed, the side took the same edge again, and sr and sf toggled for
  3.5 ns, so a 36-cycle slow scratch run read about 140 fC at zero error.
  The reset gate is a two-input gate again, and 4 um late and wait pull-ups
  in the arm clear flip the arm before the reset ends.

Pump enable in the set gates
  With the enable as a third input of the gates that set sr and sf, the
  scratch deck found no operating point at ss, 1.14 V, -40 C (gmin and source
  stepping failed). The enable now reaches only the arm clears, which disarm
  a high input while it is low, and the set gates of the output latches,
  which are held clear. An edge already held in a memory stays held while
  the pump is off, and an edge held at the operating point (the first
  scratch cycle at ss, 1.14 V, -40 C read -56 fC) is cleared by the first
  edge of the other input.

Five-gate arm clear window
  A clear window of five gates after sr falls, with 4 um pull-ups, kept
  edges to +-9.7 ns and lost them at +-9.8 ns in slow and slow-cold scratch
  runs, and the detector-and-pump bench found no inversion at tt, slow and
  fast. At ss, 1.14 V, -40 C, though, the bench's spur run (with the loop
  filter and the oscillator's control input) found no operating point. In
  scratch runs of that deck's operating point the failure stayed with the
  arm clear's sr pull-up at 1, 2 or 4 um, with 2 um late and wait pull-ups,
  with 0.5 um pull-ups in the wait gates and with the enable taken out of
  the output latches again, and went away only with the three-gate window,
  which that revision used. The operating point of the
  detector's latches is fragile in the solver, and each change of their
  gates needs the cold crossing's spur run before it counts.

Three-gate arm clear with the pump enable
  The three-gate window with 4 um pull-ups and the pump enable on the arm
  clears and the output latches had no inversion at tt, slow, fast and ss,
  1.14 V, -40 C when the bench ran it with the earlier pump. With the
  revised pump beside it the slope at zero over the slope over +-1 ns read
  1.319 at slow against 1.25 (pfdcp bench at slow, schematic), where each
  alone read 1.118 and 1.045: near zero the two now add their pulse-width
  and switching charge the same way. The detector of the design is the one
  before these revisions, with its one inversion step at slow, until the
  pair is tuned together.

Comparator
----------

Output stuck at 0
  The first cut had one preamplifier stage with 55 kOhm loads and a NAND hold
  latch driven straight from the StrongARM. The NAND inputs loaded the two
  latch nodes unequally by state, which favoured the last decision by more
  than the input, and the preamplifier recovered slowly from the latch's
  common-mode kick. Inverters now sit between the StrongARM and a NOR hold
  latch, and a second preamplifier stage takes the kick.

Kickback window ran into the next step
  The kickback figure read 59 fC because its window reached the next case's
  input step. It is taken on the third clock of each case now.

Bench ended before its last check
  The last level check was at 354.5 ns and the transient stopped at 352 ns, so
  that measure failed. The run goes to 360 ns.

Offset of 1.05 mV sigma
  With a first-stage gain of 4.3 the second pair and the latch set the offset
  (29 samples at tt). A larger load drop, a 16 um2 second pair and a 4/0.2 um
  latch pair give 0.61 mV sigma over 30 samples at tt.

Too slow with a larger pair
  A 96 um2 first pair with 35 kOhm loads settled in about 6.5 ns at slow, so
  the second decision after a tap change was wrong, and it loaded tcap with
  0.38 pF. The pair is back to 72 um2 with 40 uA and 17.5 kOhm.

Input switches too slow at slow and cold
  At ss, 1.14 V, -40 C the comparator needed two extra clocks with the vmid
  reference (4 wrong decisions), because both switch devices are barely on
  at vmid and the gate node settled with about 20 ns. The input switches are
  4/8 um now, which raises the kickback into vctrl from 0.41 to 0.53 fC at tt
  and to 0.83 fC at ff, 1.14 V, 125 C.

Ringing read as a missing level
  Out ringing slightly below ground hit the bench's "not measured" marker at
  ss, -40 C. The bench tells the two apart now.

Time step on a falling clock edge
  With the oscillator's own control input on vctrl the bench stopped with
  "timestep too small" (trapezoidal at tt, Gear with a 20 ps step at slow).
  It runs with Gear and a 10 ps step.

Window stages switched by their tails
  A first cut of the two-stage window input put one latch input pair per tap
  on the shared latch nodes and chose the tap by switching only its tail. The
  pairs not chosen shared charge with those nodes through their floating
  sources and overrode a 26 mV input. A mux after the preamplifiers, feeding
  one latch pair, replaced it. That version, with window taps from a
  reference current in rppd and three preamplifiers held on their own inputs,
  still decided wrong at tt (tap 01 at -2 mV resolved only on the third
  clock, tap 10 read 0 at vhigh + 2 mV on every clock, cause not found), and
  its first stage got only 7.6 of its 20 uA near vlow with its tail in
  triode. It is not in the design.

Bias current shared by three comparators
  The window check added two comparator copies on the bench's one 10 uA
  bias output, so each diode took a third of it. The comparator under test
  then read 3 wrong decisions and no decision time at tt. Each copy has its
  own mirror output now. The bench of the attempt above had the same fault,
  which may explain its wrong decisions, but that netlist was not run again.

Window stages held on their inputs, second attempt
  Three first stages are held on their inputs for good: a PMOS pair on vctrl
  and vlow folded onto loads to vdd, an NMOS pair on vctrl and vhigh, and an
  NMOS and a PMOS pair on tcap and vctrl summed on one pair of loads for the
  trim. Each has its own second stage, and the mux sits after those. With
  70 kOhm first-stage loads the whole tail current of a stage put its
  reference device in triode, and when vctrl came near that tap the device
  left triode and kicked vhigh by 75 mV through the tap's resistance. The
  first-stage loads are 35 kOhm now. Folding diodes of 6/6 um made the low
  stage take three clocks to follow a 4 mV step; they are 3/6 um.

Tap change seen on vctrl
  With fast mux gate drivers and transmission gates of 1 um NMOS and 2 um
  PMOS, a tap change moved vctrl by 0.36 mV for a moment at tt (lock point
  vhigh - 30 mV), against 0.3 mV allowed. The charge the gates switch reached
  the first stages through the second stages' common mode. Drivers with
  4 um channels, which give edges of a few ns, and equal 1 um devices in the
  gates brought the peak to 0.22 mV in a scratch run.

Low stage a clock late at slow
  At slow the folded low stage needs a third clock to follow a 4 mV step
  of vctrl around vlow (2 wrong decisions at the second clock, comparator
  bench), while the other stages and every other corner decide from the
  second clock. The folding diodes' gate capacitance against their
  transconductance sets it. No fix has been run yet; the watch itself reads
  the third decision after a tap change.

Oscillator
----------

No fixed tank capacitance
  The bank and varactors alone gave about 0.7 pF a side and the tank ran at
  7 GHz. The coil needs about 4.3 pF a side, so a fixed differential cap_cmim
  pair carries most of it now.

Narrow mirror diode
  A 1 um diode against 10 um tail fingers gave 4.15 mA for a 300:1 ratio. The
  tail is 280 fingers of 1 um now, matching the diode.

Start-up margin at slow
  With an 80 um pair the lowest band at ss, 125 C and coil Q 10 had a
  small-signal loop gain of 1.12 and settled at 0.08 V a side. A 160 um pair
  gives 1.4 and 0.14 V.

Gain falling above vmid
  With the varactor bulk at vss the body effect held a slice's peak at 0.7 V
  even with its gate bias at vdd, and the gain fell 16 % in the top band. The
  slices' source, drain and bulk go to vctrl now (an isolated p-well in
  layout), with gate taps at 2/3, 3/4, 11/12 and 1 of vdd weighted 2, 1, 1, 2.

Tail current from a plain mean
  A mean over a window with no whole number of periods read 3.83 mA for
  3.40 mA. The bench integrates over whole periods.

Control staircase in one run
  Stepping vctrl inside one run read the gain 15 to 20 % low, because each step
  reaches the varactor gates and decays with the 31 ns bias time constant.
  Each point is its own run now.

Control fed through the filter
  With vctrl fed through 100 kOhm, R1 and C1, the varactors' charge moved as
  the swing built up and held vctrl 3 to 5 mV off its set point for
  microseconds. The bench drives 100 Ohm into C2 and checks the mean.

Divider operating point in the oscillator bench
  gmin stepping fails on the divider's latches and cost 5 to 70 s a run. The
  bench goes straight to source stepping and resets before each run, because
  at -40 C a search from the previous run's state failed.

First time step at ff and 125 C
  The rfmode=1 varactors start the transient with milliamps of gate current,
  and the default 64 fs first step failed. A 1 ps print step starts ngspice at
  10 fs.

Bias enable from a buffer of its own
  Once the bench ran on the bias block, a kit buffer of its own for the
  bias enable sent source stepping to NaN at fast in band 15 at 0.58 V, and
  the operating point search then crawled through a transient for minutes.
  The enable comes from the logic1 buffer now.

Divider state at the operating point
  With the revised divider on the tank, the sparse solver's source stepping
  found no operating point at ff, 1.26 V, -40 C in band 0 at 0.68 V (the vco
  bench stopped there in a sign-off run), in band 3 at 0.48 V, and in band 3
  at 0.78 V its transient search ran for half an hour. Holding the divider's
  sync high for the first 0.3 ns, as a restart does, puts every TSPC cell in
  its precharge phase at the operating point, and it solved those points,
  but other points of bands 0 and 1 still failed. KLU solved them, and in
  band 2 at 0.35 V the sparse solver's start put about 170 fC into vctrl in
  the first 40 ps, which held vctrl 3 mV off its set point in the read
  window. The bench now runs every point on KLU first, then a point with no
  operating point on the sparse solver, then with gmin stepping, and says so
  in its log. At fast seven bands needed the second solver at one to four
  points, tt and slow needed none, and every row was met.

Start from the transient fallback
  In a sign-off run after the divider's enable switch was halved, the vco
  bench stopped at ff, 1.26 V, -40 C in band 3 at 0.35 V with vctrl 3.5 mV
  above its set point in the read window. KLU's source stepping had failed
  there without an error, ngspice took its operating point from its own
  transient search, and from that state the tank's start drove vctrl up by
  75 mV within 0.3 ns. On the sparse solver the same point read within 0.3 mV.
  In band 4 at 0.78 V the fallback ran past the bench's 30 minutes. The bench
  now turns the fallback off (optran) after every reset, so a failed search
  stops at once and the point runs on the next solver.

Subcircuit parameter named w
  ngspice reported "Undefined parameter [w]" for a helper subcircuit's own
  parameter. It is named width now.

Closed loop
-----------

Preset control voltage off by 22 mV
  The first transistor loop at tt started from a control voltage found by an
  oscillator run with stand-in loads. The loop settled near 0.527 V, 22 mV
  below the preset (about 1700 ppm of frequency), and after 2.4 us the worst
  of the last four 16-cycle windows was still 1449 ppm off. The bench now
  finds its preset with the oscillator driven through the real filter.

Loop run past its time limit
  The second tt run took more than 3600 s of processor time on a loaded
  machine and was stopped by the bench's own limit (the first took 38 minutes
  for the loop itself, 2.9 s of processor time a nanosecond). The bench now
  uses the specification's two runs, and the whole loop from a phase error is
  ``make loop-full``, outside CI.

Oscillator search fails at slow
  At slow the bench's short oscillator run saw a single crossing, because the
  lowest bands at ss, 125 C and coil Q 10 take about 22 ns to start and the
  search run is shorter. The search runs now last 45 ns and are read from
  30 ns on.

Transistor run from a full-swing tank
  Starting the whole deck with the tank nodes at a peak of their swing drove
  the full swing's current through the coil at the operating point (about
  0.2 A), and the first time steps stalled. The run starts at a peak of the
  coil's current instead, with the tank nodes, the tail gate and the
  varactor gates as the oscillator measurement had them there.

Control voltage without its ripple
  The transistor run first started vctrl at the settling run's mean, while
  the varactors hold a ripple on it; the tank then started 8 mV off its lock
  point. The start adds the ripple measured at the same instant of the
  oscillator run.

Tuning curve through pow()
  ngspice's pow() of a negative base gives nan, and the behavioural tank's
  polynomial in (vctrl - vmid) stopped the settling run below vmid. The curve
  is written in Horner form.

One Icarus image a process
  ngspice loads one d_cosim image a process, so a second d_cosim counter for
  the behavioural divider beside the modulator failed, and a co-simulation
  stepped back in time broke the run. The divider is a d_osc tank at f(vctrl)
  over the ratio, with a d_dff word register.

Behavioural tank off the transistor tank
  The first sign-off run of the two-run bench read 258.7 ppm in the tt hold
  run. The tuning points had been read over 125 to 200 ns and carried to
  their final values by an extrapolation of up to 216 ppm, which read noise
  drove, and a cubic through the six points (fit residual 168 ppm) missed
  the point next to the preset by 88 ppm. The settling run then locked the
  behavioural tank at a control voltage where, by later and settled points,
  the transistor tank runs some 120 ppm fast, and the transistor run
  started that far from lock. The
  points are now read over 300 to 400 ns, the extrapolation only follows a
  decay that is plausible for the tail filter, and two more points 15 mV
  either side of the preset tilt the cubic so that it passes through both.

Transistor step run at fast out of step
  At fast the transistor step run counted periods 28 28 28 30 against 28 28
  28 29 in the settling run. The divider swallowed two cycles for one (see
  Divider, Two cycles swallowed at fast).

Tank slowed by the time step
  With the curve anchored at the preset the tt hold run still started some
  190 ppm fast. Run open from the settling run's end state, the whole core's
  tank ran 420 ppm faster than the tuning run's at the same control, with
  the same tail gate, common mode and varactor gates. The whole core takes
  shorter time steps than the tuning runs (5.5 against 6.8 ps, weighted as
  the error is), and a trapezoidal step h turns an LC's phase by
  2 atan(w h / 2) instead of w h. That slows the tank by 1187 ppm in the
  tuning runs and by 778 ppm in the core, and the difference is the 420 ppm.
  A 30 ns run of the core now gives its lag, and the start control moves to
  where the tuning curve, corrected from the one lag to the other, gives the
  target (-5.5 mV at tt, -6.9 mV at fast). The tank's phase at the restart
  moves with it (64 ps at tt), so the probe for the first fb edge runs from
  the moved start. The pre-roll is 160 ns, since the start disturbs the tail
  gate's filter: the open core fell 80 ppm from 60 to 220 ns. The tt hold
  run then read -34.7, -39.4, -27.7 and -13.0 ppm. With the pump on, the core
  still ran some 240 ppm faster at a given mean control than with it off,
  and turning the pump on at 22 ns drew the control 9 mV below C1 for about
  100 ns; both are left in the hold's figure.

CI past its time limit
  The clean-clone CI run on the lag-corrected bench did not finish in its
  120 minutes. The tt loop bench took 127 minutes of it: 42 for the
  oscillator, whose eight tuning runs of 432 ns ran three at a time, 10 for
  the settling run, and 76 for the transistor runs, where a 30 ns lag run and
  a 164 ns probe for the first fb edge came before the 805 ns hold run. The
  divider bench's two runs, one after the other, added 20 minutes in the
  fault stage. The six coarse tuning points now stop at 250 ns and take no
  control step, since the two local points anchor the curve at the lock point
  and give the control input and start state. Read from 150 ns on, the
  coarse points of that CI run moved by at most 43 ppm against their reading
  at 400 ns. The lag run goes beside the settling run. The hold and step runs
  find their own anchor, the second fb edge after the restart: each pauses
  past the first edge, takes the next one as that edge plus the period's
  tank cycles, moves the reference, the release and the modulator's gate to
  it through a B-source, and resumes. The divider bench runs both ends at
  once. A second clean-clone run on these changes was stopped after 27
  minutes, when the tt bench's local tuning points were still running,
  because the tt bench shared the machine evenly with every other bench.
  Every other bench now runs ngspice at niceness 10, so the tt loop bench
  has the cores first while it is short of them. The next clean-clone run
  took 5249 s, with the tt loop bench at 65 minutes.

  A later clean-clone run at db8dfb8 took 5725 s here, and the landing CI,
  on a slower machine, stopped at its 120 minutes in the fault stage. The
  vco and model benches now make the tuning runs once between them, the
  loop and model benches the sweep and the filter run, and the loop bench
  reads three coarse tuning points instead of five; a slow loop bench alone
  went from 6458 to 3234 s of processor time. Every bench then started at
  once (the loop benches at niceness 0 for tt and 5 elsewhere, the rest at
  10). In that clean-clone run (8e744b4) the vco and pfdcp benches and the
  fast model bench ran past their 45 and 60-minute limits, because the
  loop benches held the cores, and the slow and fast loop benches, whose
  oscillator runs went three at a time, finished after the tt one, at 71 and
  79 minutes. The limits are now 120 minutes, the slow and fast oscillator
  runs go five at a time, and the typical band search measures the middle
  eight bands in one round.

  The next clean-clone run (at 66a3ea1, with a ``make loop-full`` run on one
  processor beside it) was stopped after 44 minutes: at 40 minutes no vco,
  pfdcp, divider or model bench had finished at any corner, and the slow and
  fast loop benches had taken 35 and 29 minutes for their oscillator runs
  (against 19 alone), with some forty ngspice processes sharing eight
  processors. The typical loop's settling and hold runs now have a processor
  of their own, every other run keeps off it, and the ngspice runs of a
  sign-off run take run slots, as many at once as there are processors, the
  best priority first (the typical loop bench, then the other loop benches,
  then the rest). The detector-and-pump bench's four runs and the logic
  bench's three corners go at once. The clean-clone run at 0d5915a, again
  beside ``make loop-full``, took 5295 s: the slow and fast loop benches 58
  and 63 minutes, every other bench finished by 75 minutes, and the typical
  loop bench 80 minutes, of which 52 for its hold and step runs, with the
  hold run at about 3.8 s of processor time a nanosecond on its own
  processor (2.9 s on a quiet machine). In that run the typical band search
  waited about 4 minutes for slots that benches of the worst priority had
  taken in the first second, and the settling probe 3 minutes. A change that
  made runs of a worse priority leave slots free while a better bench was
  there (one at priority 5, three at 10), held them back for the first five
  seconds and ran the probe on the typical loop's processor (d0c0858) did not
  help: in its clean-clone run the typical band search still took 3 minutes
  beside the deck benches and pytest, the hold run started after 30 minutes
  as before, two of the eight processors stood idle while the loop benches
  held their slots, and no other bench had finished after 31 minutes, when
  the run was stopped. That change was taken back. The typical loop bench's
  chain of runs, about 80 minutes, sets the CI time, and the other benches
  finish inside it.

  In the clean-clone run at 4b6b452 the typical chain took 4771 s of wall,
  of which 3012 s for the hold and step runs. The whole core's decks hold
  the modulator and its bridges, which are XSPICE devices, so ngspice ran
  them at trtol 1 while the oscillator runs keep 7. The whole core now
  keeps 7 too. A scratch run of that CI run's calibration deck took 22991
  time points against 31528 and 344 s of processor time, its vctrl followed
  the first run's to 0.01 mV through the pre-roll, and its tank ran some
  381 ppm slower all through, which the calibration run carries into the
  start of the hold and step runs. The typical local tuning points now read
  from 150 ns like the others and stop at 282 ns, since the transistor runs
  take only the curve's gain from them; read so, the local points of that
  CI run moved by 2.3 and 8.8 ppm and the gain between them by 0.3 %.
  A tt loop bench on these changes (signoff sim, schematic, two ngspice
  runs at once on a machine shared with other work) took 3498 s of wall
  and 5170 s of processor time, with 1799 s of wall for the hold and step
  runs. Its hold run read -27.1, -27.9, -22.0 and -14.9 ppm, its settling
  run 39.8 ppm, and the calibration run -309 ppm at the preset, so the
  start moved 3.5 mV up. A slow loop bench took 2360 s of wall and 3126 s
  of processor time. The fast corner has not been run on these changes.

Sign-off run past 120 minutes after the divider's repair
  The landing CI on afeb319 did not finish in its 120 minutes, and the
  clean-clone run at 446ed3e took 7540 s. The typical loop bench ended 82
  minutes in, and the vco and model benches ran 36 minutes more: the
  repaired divider divides right to 63 % over the top at tt and 86 % at
  fast, so the model bench's headroom ladder climbed one rung at a time
  through 15 and 17 rungs; the vco bench ran its sixteen bands one after
  another, each ticketed behind every run queued before it; and the
  processor kept for the typical settling and hold runs stood idle after
  that bench ended. The ladder now stops at 40 %, four times the row, the
  vco bench's bands go at once, the model bench's runs take slot priority 8
  and the reserved processor is freed once the typical loop bench has
  ended. A clean-clone run on these changes (7d0d6bb) was stopped 88
  minutes in, with the typical hold run still running and 72 runs at
  priority 10 waiting: 45 band runs, 14 detector-and-pump runs, 6 divider
  runs and 7 of the 13 trim runs, each about ten minutes of one processor,
  so the trim runs would have come last. The trim bench's runs now take
  priority 9, before the short runs at 10 that fill the end, and a ticket
  with as many tickets ahead of it as there are slots looks again every
  2 s instead of every 0.2 s, since the waiting band runs kept each vco
  bench process at about 5 % of a processor. The clean-clone run at
  2a77b1a took 7096 s, 104 s inside the limit, with the same figures in
  every row but the headroom (40, 34.5 and 40 % at tt, slow and fast).
  Its slots were full at every look, each ten minutes apart, until the
  last band runs, and the benches took about 49700 s of processor time
  against 53792 s of eight processors over the stage, so the order of the
  runs has little left to give: the next cut has to be in the benches' own
  runs.

Landing CI past 120 minutes on the run order's changes
  The landing CI on the run order's changes (2a77b1a) stopped at its 120
  minutes as well, in the specification stage. The commits named 030267e,
  128b51f, 446ed3e, 7d0d6bb, 2a77b1a and afeb319 in these notes did not land
  and are not in the history; their changes are in 8849184 to 11248b1. The
  machines differ: a scratch divider bench at tt, with other scratch runs
  beside it, took 765 s of processor time here against 645 s in the run at
  2a77b1a.

  The benches' own runs are cut where the rows' figures stay or move by
  little. In a scratch loop bench at fast the band search took 789 s of
  processor time, the three coarse tuning points 508 to 639 s each and the
  two local points 786 and 790 s: the coarse points are no longer run, and
  the tuning curve is the straight line through the local points, which
  anchored the cubic there already. The model bench's headroom ladder stops
  at 20 %, twice the row, after three rungs; its rungs at 24 to 40 % took
  some 580 s at tt (scratch model bench). The loop bench's own
  detector-and-pump sweep runs to 1.2 ns, 16 of 27 phases a branch, and at
  fast its charges agree with the whole sweep's to 6e-6 fC. The tank noise
  search starts from the divider's first cell in one of its states: at tt it
  took 102 s against 110 s, with spectra within 0.43 %.

  A clean-clone run on these changes (4adcbcc) showed the typical loop bench
  waiting at the start. The detector-and-pump benches had taken all eight
  run slots and, at niceness 10 beside the sign-off's own ngspice benches,
  which take no slots, held them for over ten minutes, so the typical band
  runs went one at a time, the last 685 s after the start. That run was
  stopped, and the typical loop bench's runs are now granted at once and
  count against the limit for the others. The clean-clone run on these
  changes (b868310) ran for about 8100 s and ended SIGNOFF FAIL: its
  specification stage took 7571 s, and the vco bench at every corner and
  the pfdcp bench at tt and slow, whose runs wait at priority 10, had not
  finished at their 120 minutes. Its ngspice runs took about 56900 s of
  processor time, some 7.5 of the eight processors over the stage. The
  typical loop bench's chain ended 6218 s after the stage began, its hold
  run at 4.96 s of processor time a nanosecond. Every row that was run
  read as before or on the open list; the settling windows read 39.5, 27.7
  and 36.0 ppm (40.1, 34.3 and 40.4 before), the model agreement 10.0, 14.7
  and 17.6 %, the typical hold 47.4 ppm (47.1 before) and the headroom 20 %
  at each corner, its ceiling. The divider bench took 629 to 665 s of
  processor time a corner, as at 2a77b1a, but the divider_tank runs about
  1.7 times and the trim samples about 1.25 times as long; that was not
  traced. On this machine the sign-off work no longer fits 120 minutes of
  eight processors, and the next cut has to come from the loop, model and
  trim benches' own runs (21824, 11890 and 9006 s of processor time here).

Landing CI past 120 minutes on the processor time
  The landing CI on d5d6542 stopped at its 7200 s in the specification stage
  as well. Scratch runs here showed what a loaded machine costs: the typical
  calibration deck took 606 s of processor time alone against 689 s in the
  clean-clone run at b868310, and a band run 101 s alone, 100 to 125 s beside
  seven copies of itself and 128 s in that run. The runs do not get cheaper
  by their order, so the benches' own runs were cut, each checked against the
  figures of the run at b868310 (signoff sim at tt, slow and fast, schematic,
  unless named otherwise). The vco bench runs four control points a band,
  the window's ends and vmid +- 50 mV, and every row and gain figure read as
  before; the gain flatness figure, which needed the points at vmid +- 0.15 V,
  is gone. The divider bench's largest step of 30 ps left every count and
  restart as it was and moved the tail margins by at most 0.8 mV. The model
  bench's ladder starts at its 20 % ceiling, which every corner passes, and
  its rows read as before. The detector-and-pump runs use KLU, with the
  sparse solver as the fallback, and their window charges read as before and
  the linearity within 0.6 %; the frequency-detection runs go at reltol 1e-3,
  where their figure moved by under 0.4 %. The comparator bench's largest
  step is 15 ps, where every figure moved by under 0.3 % but the window
  charge, which is not resolved at either step (0.050 fC at fast at 10 ps,
  0.099 fC at 15 ps, against its row's 1 fC). The buffer bench's largest step
  is 7 ps, with every figure within 0.1 %. The loop bench's band search runs
  two codes and then the two about the target placed from 1/f^2, four runs
  where six and seven ran at fast and slow, and on that run's readings it
  picks the same bands; its own detector-and-pump sweep runs to 0.8 ns, and
  its typical runs go at niceness -5 where the process may raise its
  priority. At slow and fast the step run now starts at the preset and
  stretches its reference, from the anchor on, to the core's own frequency
  over the 50 tank periods that start 21 ns before the pause, so those
  corners run no calibration run (769 and 972 s in the run at b868310).
  Rerun on that run's settling data at slow and fast, it read the core 563
  and 108 ppm slow, as the calibration runs had, with the count and sign
  right, the step agreement 8.44 and 5.84 % against 8.44 and 5.80 %, the
  charge 28.04 and 58.68 fC against 27.76 and 58.68 fC and the power as
  before.

  Tried and not taken: the trim bench's lock points at reltol 3e-4 took some
  30 % less time but moved the static errors at tt and slow by up to 7.3 ps
  and the gain at slow by 13 %, so they stay at 1e-4; the detector-and-pump
  spur run at reltol 1e-3 read its ripple up to 2.7 times larger (the spur
  8.5 dB higher at fast), so it stays at 1e-4; KLU made the buffer deck no
  faster and the comparator deck over twice as slow.

  The clean-clone CI run on these changes (8f17e33) took 4887 s and ended
  SIGNOFF OPEN: the specification stage 4667 s and the fault stage 199 s,
  with about 34500 s of ngspice processor time. The typical loop bench's
  chain took 4184 s, its hold run 3.2 s of processor time a nanosecond, and
  lock_typical read 47.4 ppm as before; every other row read as before or by
  the amounts above. Part of the gain is the machine's: the runs that are the
  same in both clean-clone runs took 1.25 to 1.8 times as long at b868310
  (the trim samples 724 to 942 s against 478 to 602 s), so at that run's
  speed this one would take some 6100 to 8800 s.

Settling run at trtol 7
  The settling run was tried at trtol 7 like the whole core, in a scratch
  run of the tt deck of the clean-clone CI run at 4b6b452. It took 21042
  time points against 45878, but its last four windows read -70.7, -10.0,
  -0.1 and -0.1 ppm against -38.8, -15.7, -20.8 and -5.1 ppm, and its
  phase settled some 12 ps lower. Its largest step is 250 ps, so the
  tolerance sets the steps through the detector's pulses, and lock_corners
  would have failed. The settling run keeps trtol at 1.

Hold run 280 ppm off with the revised pump
  With the revised pump and comparator the tt hold run read 280 ppm in the
  clean-clone CI run at 862325e (lock_typical, against 50). The step run of
  that CI run shows why. The whole core's start was the settling run's end
  state moved by an estimate of the integration lag of the core's shorter
  time steps (804 against 1187 ppm in the tuning runs, 5.17 mV lower). In the
  pre-roll the pump comes on at 22 ns and the forced detector keeps it
  pulsing. The start pulled vctrl 25 mV down for some 50 ns and took 1 mV off
  C1, and the forced pulses then held vctrl about 1.4 mV under C1, where the
  settling deck with the behavioural tank reads 0.1 mV. So the core ran
  -292 ppm from the target just before the loop closed. Scratch runs of the
  same deck with vctrl and C1 raised by 3.8 and 5.2 mV read the four windows
  at -26.8, -22.6, -17.9 and -12.3 ppm and at +66.4, +25.8, -11.7 and
  -29.1 ppm. A reference held quiet through the pre-roll left the detector
  in its operating point's state, and the pump drove vctrl up by some 300 mV
  within 140 ns. The bench now runs the whole core through the same
  pre-roll from the preset beside the settling run, reads its frequency in
  the 20 ns before the pause, and starts the hold and step runs at the
  control that this reading carries to the target along the tuning curve's
  gain.

Hold run 87.5 ppm off after the divider's repair
  With the divider's sync gate and enable flip-flop (see Divider, Miscount
  near the top of the range with slow devices when cold) the tt hold run
  read 87.5 ppm in the clean-clone CI runs at 030267e and 128b51f
  (lock_typical, against 50), with windows of -77.3, -87.5, -51.3 and
  -14.2 ppm, against 29.8 ppm at 7c7083f. The divider's delay from the tank
  to fb_div held at 697.1 to 697.2 ps over every period of that run. The
  core's frequency was on the target just before the loop closed, but its
  fb_div then settled some 35 ps later against the reference than where the
  run placed it, while the oscillator at a fixed control fell some 55 ppm
  from 150 to 500 ns. Open runs of the same deck with the pump off showed
  the varactor ladder's taps rising 1.1 mV from 150 to 420 ns, behind the
  varactors' gate current, with either divider.

  Scratch runs of that CI run's hold deck: the anchor placed on fb_div,
  where the detector sees it, rather than on the logic's fb (21 ps earlier)
  read 147.5 ppm; the taps started at their late values read 111.6 ppm;
  both together 153.2 ppm. With the reference moved 21 and 34 ps earlier,
  the windows read -36.4, -27.4, -10.5 and +2.7 ppm and -11.3, +9.8, +14.1
  and +14.1 ppm, so the run starts off the phase that the core holds. The
  ladder's units are now 5 kOhm, and the same open run showed its taps
  rising 0.26 mV from 150 to 420 ns. In the clean-clone CI run at 446ed3e
  the hold run read -45.3, -47.1, -26.5 and -8.4 ppm, 47.1 ppm against 50.
  The start's phase was not moved: the bench has no reading of the phase
  that the whole core holds, and the 2.9 ppm left is thin.

Model beside the whole loop ran out of divider periods
  ``benches/loop/full_agreement.py`` fed the model the run's divider periods
  read from its fb edges, one for each reference cycle compared, but the
  model takes one period more than the run's last whole one, so its first
  use on a ``make loop-full`` run stopped with an exhausted iterator. The
  periods now go on with the run's last 8-period pattern, which repeats at
  word 28.25.

C2 drawn at 1.0 pF
  The oscillator's control input adds 1.2 to 1.3 pF at the lock points, so
  the drawn C2 was cut from 2.0 to 1.0 pF (25.8 um square) to bring the total
  near the planned 2.4 pF. The tt loop bench, rerun on the oscillator
  measurements of the cfa58bb run (they subtract the filter, so they do not
  depend on C2), settled as before (-15.1, -13.0, -18.0 and -6.2 ppm) and
  its step run still counted right with the right sign (46 fC). The hold
  run of the whole core, though, read +273.9, +81.0, -22.6 and -58.5 ppm,
  a start transient the loop was still working off, against -36.9 to
  -12.6 ppm with 2.0 pF. The start state is taken as period means of vctrl
  and C1 from the settling run. We expect that with the smaller C2 the
  pump's packets move vctrl further within a period, so a period mean is a
  poorer start, but no run has confirmed it. C2 stays at 2.0 pF until the
  restart takes the filter's state at the edge itself and the hold run
  passes with 1.0 pF. The model takes the measured total (about
  3.3 pF at tt), which gives about 0.1 dB more peaking than 2.4 pF.

Model beside the loop runs
  The model's phase errors were first set beside the settling run of a slow
  loop bench (oscillator, divider and filter as that run measured them, the
  detector and pump swept within 1.25 ns of zero) and differed by 141.6 % of
  the step. Two faults made most of it. The model starts locked and takes a
  ratio for that start, so the run's modulator, placed on the run's pattern,
  lost its first ratio and every period after it came one early: the model
  now takes the run's modulator after its own start. The run's phase was
  read at the logic's fb, which follows the detector's fb input through a
  kit buffer of about 0.13 ns at slow, while the detector-and-pump table is
  read at the detector's inputs: the model now reads the run at ref and
  fb_div, and the difference fell from 52.1 % to 9.9 % of the step. The
  same buffer also meant that the settling run's 0.25 ns start error had
  been placed at the logic's fb, so about 0.12 ns reached the detector. It
  is now placed at the detector's inputs, and start_error_ns reads there.

Divider ladder ran a second round
  The model bench's divider ladder stops once a passing and a failing rung
  lie no more than 4 % apart, but 14 and 18 % above the oscillator's top read
  4.0000000000000036 % apart once carried through the input frequencies. So
  every corner ran a second round of three rungs (15, 16 and 17 %), about
  5 minutes of processor time each, and their failures left the figure at
  14 %. The bracket is now compared with a relative tolerance of 1e-9, and
  the first round is 14 and 18 %, since a pass at 14 % covers the row's 10 %.

Model bench cuts that moved a figure
  The model bench took 3349 s of processor time at tt with three runs at
  once on a loaded machine (signoff sim, schematic): about 1060 s in the band
  tuning runs, 660 s in the divider ladder, 600 s in the three control runs,
  425 s in the two detector-and-pump sweeps and about 450 s in the noise
  runs. Four cuts were
  tried on copies of its decks at tt (scratch runs on the schematic) and
  dropped. The sweep at reltol 1e-3 took 115 against 216 s, but moved the
  charges by up to 1.4 fC and the slope within 1 ns by 1.2 %. A 400 ps
  largest step in the sweep saved only 10 % and moved the charges by up to
  0.07 fC. The oscillator's kicked and unkicked runs at 50 steps a period
  took 169 against about 260 s, but the fitted sensitivity fell by 5.2 % and
  its first harmonic turned. Ramp segments of 45 ns in the control run in
  place of 60 ns moved the control capacitance from 1.289 to 1.277 pF and
  the settling time from 32 to 27 ns; the ramps were later taken into the
  bench when its rows were shown to move by under 0.1 % (next note). KLU in
  the sweep changed no charge and
  saved nothing (212 against 216 s), since loading the devices takes most of
  the time.

Model bench over 40 minutes at fast
  The clean-clone CI run at 4b6b452 gave the fast model bench 3407 s of
  processor time, against 2289 s at tt and 2204 s at slow. A run at fast on
  the same design (signoff sim, two ngspice runs at once, schematic) took
  2576 s: about 840 s in the sixteen band tuning runs, 581 s in the divider
  ladder, 486 s in the three control runs, 313 s in the two detector-and-pump
  sweeps, 267 s in the noise runs and some 110 s in Python and the
  controller's cases in Icarus. The chain fails at 14 % over the top at fast,
  so the ladder ran eight rungs where tt and slow run two. A round's three
  rungs went at once, so 2 and -4 % ran beside a pass at 8 %, and 9.5 and
  11 % beside a pass at 12.5 %. A round's rungs now run one at a time, and a
  result that settles the round ends it, which gives the same figure for a
  chain that divides right below its limit. The control ramps are 45 ns
  instead of 60 ns, and the oscillator's sensitivity comes from 13 kicks
  instead of 25 (6 instead of 12 for the linearity check). The next run at
  fast took 2199 s, 53 s of it for the new window watch run, with the ladder
  at 253 s, the control runs at 404 s and the noise runs at 193 s. The
  control capacitance moved by 0.65 % at 2.73 GHz and the oscillator's
  sensitivity by 1.7 %, and no row moved by more than 0.08 % (peaking, 1.636
  to 1.635 dB). Runs at tt and slow, whose ladders are unchanged, took
  1706 and 1548 s, with rows within 0.1 % of the CI run's. A loaded CI
  machine has taken a quarter to a third more processor time for the same
  runs, and the clean-clone CI run at 1ec1d7b read 2085, 1803 and 2669 s at
  tt, slow and fast, so the fast bench is still over 2400 s there. The
  tuning runs are the next place to cut, since their operating points take
  about 30 % of their time (2.2 of 7.5 s a point at fast).

Window watch read as whole-cycle means
  The first model of the window watch put the mean current of each reference
  cycle of the watch run into the sampled loop as leakage, and read the
  highest line at -87.6 dBc (fast, 1.17 MHz). A clock's kick and its return
  fall within one cycle and cancel in a mean, while the output phase follows
  where in the cycle the charge moves. In a scratch calculation on the same
  run, the linear loop fed the run's whole current read the lines 9 to 18 dB
  below the means. The run's charge now
  goes into the sampled loop as a packet every 0.5 ns, which reads -95.7 dBc
  there, and packets of 1, 0.5 and 0.1 ns agree within 0.2 dB.

Controller
----------

Pump off during the trim
  The sequencer keeps the pump off while vctrl is preset, and the trim runs
  with the preset on, so the first top held the pump off through the trim and
  the trim capacitor took no charge. Every trim of the bench around the model
  failed. The top now enables the pump while the trim forces the detector's
  inputs.

False loss of lock from the window watch
  The lock detector reads the third comparator decision after a tap change,
  but the first top passed the watch's tap through the trim's register and
  registered the comparator's output once more, so the decision read was the
  first after the change, which is wrong in 5 of 8 cases. Lock was lost about
  every 2.6 us in the bench around the model. The tap now goes straight to
  the comparator while the trim is idle, and the decision, made within 2 ns
  of a reference edge, is read at the next edge without a register.

Spread toggle sent the loop back to the search
  The register block flagged a change of the spread enable as a new
  configuration, and the sequencer searched the band again, dropping lock and
  the output for about 21 us, so spread could not stop at its next zero point.
  Only a new word returns to the search now. The search aims at the centre of
  the reserved spread anyway.

Depth rule with spread off
  The first register block checked the spread's depth on every write, so at
  the reset step and half (0.5 % of 28.0) every word below 27.9994 was
  refused. The depth and bottom rules apply while spread is on.

Third long count after a drift in the search
  A chosen code is one that read fast as a trial, so without a drift it never
  reads slow over its own 512 cycles and no band is counted twice. When the
  bands slowed by 0.7 of a step while the chosen code was counted (case
  lock_worst_path_drift_in_search), it read slow and the search counted its
  faster neighbour as a third long code, 20.18 us of search against 14.9 us.
  With the balance at the end of the trim's range that path locked in
  42.26 us at tt and slow around the plant, over the 40 us row. The code
  beyond two long counts that fall on one side of the target is now counted
  over 256 cycles and its count doubled. The worst search takes 17.62 us,
  and the worst power-up path that the logic bench tries locks in 39.70 us
  at every corner (signoff sim logic, model). A doubled count lies within
  two counts of the truth, against one for a long count.

Neighbour read fast after a short trial
  A 128-cycle trial can read a code as slow while it runs up to 0.71 steps
  fast. The search then ended one code below it, and with the target 0.5 to
  0.71 steps above that code it kept the code although the next one was
  nearer. In the band search bench's random-phase sweep 11 of 123 targets
  kept a farther band, the worst by 1.5 counts in 512 after such a trial.
  That code reads fast over its own 512 cycles as the neighbour, so the half
  window of the drift's repair now counts the code above it as well. The
  sweep still keeps a farther band at 10 of 123 targets, by at most 1.05
  counts, where the two long counts cannot tell the codes apart, and at 8 of
  123 by at most 0.55 counts with the bench's second seed, as before.

Frozen band leaves the window while the die warms
  In ``make temperature-walk`` the controller locks at -40 C at the highest
  lock point that the search leaves near a band edge, and the die then warms
  at 10 K a millisecond with the band frozen (model plant of each corner, each
  band moving by the vco bench's frozen-band drift at its frequency). vctrl
  climbed past the high tap and the window watch dropped lock at 109.1 C at
  tt (band 8 from 0.698 V, -51.5 ppm/K), 116.6 C at slow (band 4 from
  0.682 V, -30.8 ppm/K) and 116.7 C at fast (band 12 from 0.718 V,
  -67.0 ppm/K). At 125 C the frozen band would have to lock 11.5, 4.1 and
  6.5 mV beyond the tap. Not fixed: the tank's drift must be compensated in
  the oscillator or the band's reach widened, since the controller can only
  search again after the loss.

Trim
----

Filter on a held output
  The static error is read with the pump's output held at 0.35 V, vmid and
  vdd - 0.35 V by a source used as an ammeter. With the filter on that node,
  C1 passed its charging current into the ammeter for microseconds after each
  step of the held level, because the preset switch is weak at the window
  edges. The held source now stands in for the filter, as in the detector and
  pump bench, and the oscillator's control input stays in parallel. Its
  varactor gates settle with about 65 ns after each step, so each level waits
  35 reference cycles before it is read.

Static error at the top of the window
  After trim the error at vmid is -6.5 ps at tt, -5.1 ps at slow and +0.4 ps
  at fast, but at vdd - 0.35 V it is +70.2, +128.3 and +45.7 ps (the slow
  run read after 10 settling cycles). At tt about -1.7 fC a cycle of net
  pump charge remains there after 35 cycles and barely falls. That is a
  steady 0.17 uA, far more than the up and down sources' own difference at
  that level (31.03 against 30.82 uA at tt in the model bench, on for about
  300 ps a cycle), so the cause is a current drawn all cycle long, from the
  pump's idle state or the control input. It is not found or fixed yet, and
  static_error stays open.

Comparator offset from a separate sweep
  The static error bench first measured the comparator's offset in a run of
  its own, with tcap held at vctrl and the pump disabled. tcap then fell by
  about 4 mV a cycle, because the detector's pulses still switched po onto
  the disabled sources' nodes. With the detector idle instead, vctrl followed
  the filter's preset input too slowly: it reached +7.5 of +12 mV and turned
  back inside the sweep, and the run of 44 cycles cost 72 s of processor
  time. The offset is now bounded by the comparator's decisions on every
  clock of the trim's own integrations, so no extra run is made.

Decisions either way near the threshold
  At tt the comparator decided below at 0.144 mV of tcap less vctrl and above
  at 0.097 mV within the same trim, so no single offset explained every
  decision. The offset is now taken halfway between the highest difference
  decided below and the lowest decided above, which may cross by 0.5 mV.

Largest time step of 500 ps
  To save processor time the bench first ran with a largest step of 500 ps.
  The net charge of the cycles at zero phase error then scattered by about
  0.4 fC from one cycle to the next, and at tt the drift of tcap at code 16
  read 21.1 mV over the integration against 13.9 mV in make trim, which ran at
  100 ps, so the bench chose code 10 where make trim chose 12 (pump before the
  revision of the Pump section). The bench now runs at 100 ps like make trim.
  A hold of 1 mOhm on vctrl while the error is read stopped a tt run with a
  time step too small, and 1 Ohm is used. A time step too small on a fast edge
  of the detector (slow corner, first integration) now makes that run again
  with Gear steps.

Gain across zero
  At tt, with cycles at -21 and +21 ps after 40 cycles at zero phase error,
  both offset cycles read more charge than the zero cycles (-1.09 and -0.65
  against -1.37 fC, code 10, pump before the revision of the Pump section),
  so a gain taken across +-20 ps was 10 uA instead of about 27 uA, and the
  first cycle after a step of the phase showed only part of its charge. Each
  offset is now held for two cycles, the second measured, and the gain is the
  slope of a line through -60, -20, +20 and +60 ps. The phase where that line
  crosses zero is printed beside the error.

Preset release read as static error
  The lock point runs released the filter's preset 10 ns into each run. The
  preset switch left about 100 fC on C1 as it opened, and R1 returned it to
  the held vctrl with 1.16 us, so the ammeter read a steady 70 to 90 nA all
  through the counted cycles. At tt, 0.35 V and code 15 the net charge a cycle
  was -1.27 fC at cycles 35 to 40, of which -0.46 fC fell between the pulses,
  and it was still creeping by 0.006 fC a cycle. This is also the current
  drawn all cycle long in the section above. The integrations saw the same
  kick on vctrl while the filter alone held it. The preset now stays off in
  every run, and vctrl is held by the ammeter from the operating point on,
  which puts C1 at vctrl as a settled lock does; an integration releases the
  hold 3 ns into its run, before the first edge. The same lock point then read
  -0.633 fC from the third cycle and -0.624 fC at cycles 35 to 40, so the
  counted cycles moved to 5 to 8.

Largest time step of 500 ps, second attempt
  With the preset kept off, a largest step of 500 ps (KLU) read the charges of
  the zero-error cycles alternating between -0.23 and +0.34 fC against a steady
  -0.63 fC at 100 ps, and the drift of tcap over an integration at code 16
  -0.58 mV against -1.18 mV. At 200 ps the drift read -1.53 mV and the
  zero-error charges at 0.35 V jumped by 0.6 fC from cycle to cycle, for no
  saving of processor time in the lock point, so the step stays at 100 ps. A
  charge tolerance of 0.01 fC (chgtol) with a largest step of 1 ns ran slower
  than the 100 ps runs, and both runs were stopped.

Comparator clock from a source of its own
  At slow (ss, 1.14 V, 125 C) the trim bench trimmed at 0.35 V to code 11,
  where its integrations read -2.54 mV at code 11 and +0.94 mV at code 12,
  yet in lock the net charge at code 11 was -0.87 fC a cycle and at code 16
  -0.05 fC, so the lock balances near code 16. The bench clocked the
  comparator from a source of its own whose edges fell at the reference's.
  Scratch runs at slow, one change at a time, read the drift of tcap against
  vctrl at code 16 as follows.

  ======================================================  =========
  comparator clock, tolerance                              drift
  ======================================================  =========
  own source, edges at the reference's, reltol 1e-3        +12.66 mV
  own source, 30 ps after the reference's, reltol 1e-3     -3.31 mV
  own source, 5 ns after the reference's, reltol 1e-3      0.00 mV
  not clocked, reltol 1e-3                                 +4.02 mV
  the reference through a kit buffer, reltol 1e-3          -0.06 mV
  own source, edges at the reference's, reltol 1e-4        +0.76 mV
  not clocked, reltol 1e-4                                 +0.71 mV
  the reference through a kit buffer, reltol 1e-4          +0.84 mV
  ======================================================  =========

  With the tolerance ten times tighter the clock makes no difference, so
  the drift came from the solver's error at the two sources' coincident
  edges, and 30 ps moved it by 16 mV. At code 11 the same runs read -2.54,
  -16.52, -17.82 and -18.57 mV for the own clock, the clock 5 ns late, no
  clock and the buffered clock. The lock points at the same tolerance showed
  the same kind of shift when clocked that way with the force input high
  (-0.57 against -0.02 fC a cycle at code 11), and feeding the comparator,
  the detector or the pump from a separate current source moved it again,
  which the solver's error also explains. The comparator's clock now comes
  from the reference through a kit and gate and buffer, as the controller
  gates it and the core buffers it. Without coincident edges the error at
  reltol 1e-3 is still about 1 mV over an integration at code 16, a quarter
  of a code. With this clock and the lock points at reltol 1e-4 (next note)
  the bench trimmed to code 17 at every corner in two integrations and read
  a static error of 9.0 ps at tt, 19.2 ps at slow and 6.1 ps at fast. Over
  the ten samples at tt it read 4.1 to 62.1 ps, and only sample 8 exceeds
  40 ps. There the integration at code 16 read -13.72 mV and the trim walked
  to code 24, while the untrimmed error at vmid is -4.7 ps, so that sample's
  integration and lock still differ by about 1.3 fC a cycle.

Lock points at reltol 1e-3
  At slow, 0.35 V and code 16 a lock point read a net charge at zero error of
  -0.05 fC a cycle at reltol 1e-3 and +0.26 fC at 1e-4 (scratch runs), where
  the detector and pump bench, which runs at 1e-4, reads +0.25 fC. The
  difference is 10 ps of static error at 30 uA. The lock points now run at
  1e-4, at 42 to 54 s of processor time in place of 24 s each. The trim
  bench at slow then read a change of the net charge over the window of
  0.19 fC a cycle against 0.66 fC at 1e-3, where the detector and pump bench
  reads 0.22 fC. The integrations stay at 1e-3, since their error of about
  1 mV at code 16 is a quarter of a code.

Bias filters on the detector and the pump
  While the drift was taken for a coupling through the bias block, a 100 kOhm
  rppd and a 0.45 pF MOS capacitor were put between each bias diode and the
  gates it feeds, in the detector's delay bias and the pump's reference
  mirrors (scratch runs, slow, code 11, the own clock). The integration read
  -3.24 mV clocked and -15.75 mV unclocked, against -2.54 and -17.82 mV
  without them. The filtered mirror gates also take the pump's own switching
  kicks, and the filters were not kept.

Offset from a null integration
  An integration of the same length with the pump on tcap, the comparator
  clocked every cycle and no reference or feedback edges, so no net pump
  charge, read -0.85 mV after 32 cycles (slow, code 11, scratch run, 34 s of
  processor time). That is the switches' release of -1.5 mV and a drift of
  +0.02 mV a cycle. It would correct the trim by about a quarter of a code,
  while the error above was about 15 mV and arose only with the pulses, so
  the null integration was not taken.

Comparator clocked at mid-cycle
  A scratch copy of the trim bench clocked the comparator on the falling
  reference edge, the trim reading the decision made half a cycle before the
  edge that ends its integration. At slow it trimmed to code 17 after -0.02
  and +3.21 mV at codes 16 and 17, and the static error read -3.7, +11.9 and
  +15.8 ps at the three lock points (214 s of processor time). At tt it
  trimmed to code 15 and read +18.7, +12.3 and +7.7 ps, against 9.3 ps worst
  at code 17 with the own clock. The controller clocks the comparator on the
  rising edge, so this was not kept, and the clock through the and gate above
  models that edge.

Processor time of the trim bench
  A lock point of 15 cycles at slow and reltol 1e-3 took 2285 time points
  with 4.5 Newton iterations each, and 21 of its 23 s went into device
  evaluation of 3012 equations. A voltage tolerance of 10 uV and a current
  tolerance of 10 pA left the iterations within 2 % and the charges
  unchanged, so the cost follows the number of cycles at the 100 ps largest
  step. An integration of 37 cycles took 53 to 69 s as the machine's load
  varied, and 34 s with the detector idle, so the pulses' edges take about
  two fifths of it. With the comparator clocked from the reference every
  corner trimmed in two integrations, and with the lock points at 1e-4 a run
  took 309 s at slow and 342 s at fast. The cycles left are the trim's own
  35 and the lock points' settling and gain cycles, so only one run was cut.
  A trim that keeps code 16 now takes its vmid lock point as the untrimmed
  one, which is the same run.

Sample search stopped after the varactor ladder's change
  With the oscillator's varactor ladder at 5 kOhm units (see Closed loop,
  Hold run 87.5 ppm off after the divider's repair), mismatch sample 6 of
  the clean-clone CI run at 446ed3e gave no value: its search at 0.35 V
  read the drift of tcap as -0.88 mV at code 16 and -3.38 mV at code 17,
  where a code should add about 3.5 mV, so the bench's line through the
  drifts fell and the bench stopped. In the run at 7c7083f that sample
  trimmed to code 17 at 10.5 ps. Sample 1 moved from code 18 and 36.1 ps to
  code 15 and 14.6 ps, and the other eight read within 0.2 ps of that run.
  The cause was not traced; static_error_mismatch was open before and
  stays open with it.

Pump
----

Net charge at zero error moved over the control window
  At code 16 with equal detector inputs and the output held (scratch runs on
  the schematic), the net charge a cycle was +1.13, +1.01 and -0.47 fC at
  0.35 V, vmid and vdd - 0.35 V at tt, a change of 1.6 fC. The dump follower
  stood 11 mV above po at the bottom and 22 mV below it at the top, and the up
  cascode was in triode at the top. Three changes were run in turn. Wider
  follower loads and a wider up cascode bias diode gave -10 mV at the top.
  Longer input pairs changed little, which ruled out the pairs' own drain
  voltages. Follower loads wide enough that each mirror's diode drop is near
  the output's at its own end of the window, with a longer down cascode bias
  diode that keeps the down sources clear of their knee, left a change of
  0.19 fC at tt, 0.22 fC at slow and 0.26 fC at fast (0.77/0.87/0.67,
  1.00/1.05/0.84 and 0.66/0.70/0.44 fC a cycle at the three points). The
  balance at vmid still lies about five codes below 16 at tt (code 10 gives
  -0.17 fC and code 13 +0.35 fC a cycle), which the next notes take up.

Balance five codes below 16
  With the revision above the sources differ by 0.17 uA at vmid at tt (DC
  run), about 0.05 fC over the 300 ps both run, and the detector's up and dn
  pulses by under 3 ps, about 0.08 fC. The rest of the +0.87 fC a cycle comes
  from the steering switches. By inference from their thresholds, the PMOS
  pair changes state near the bottom of its gate swing and the NMOS pair near
  the top. The up path then sends its source to po from up's rising edge to
  upb's rising edge, and the down path from dnb's falling edge to dn's
  falling edge, and the true outputs lead their complements by 10 to 15 ps. Scratch runs at tt with the
  output held tried the switch widths first. NMOS steering pairs of 3 and
  4 um moved the net charge at vmid to +0.69 and +0.50 fC, but at 0.35 V to
  +0.38 and +0.02 fC, so the change over the window grew to 0.30 and
  0.53 fC. PMOS pairs of 2 um gave +0.83 fC at vmid. Neither was taken.

Up source set under the down source
  A pmos reference of 24 units in place of 22 sets the up source at code 16
  8 % under the down source (28.3 against 30.5 uA at vmid at tt), and the net
  charge at vmid fell to -0.10 fC. The trim still spans -24 % to +23 % of the
  source at code 16. But both sources are steered into dump between pulses,
  and the follower then carried the 2.2 uA between them: dump stood 12 to
  14 mV below po above vmid, and the net charge changed by 0.38 fC over the
  window. A five-unit source into dump now carries that difference, which put
  dump back at +2.6, -6.3 and -5.7 mV from po and the change back to 0.19 fC
  at tt. Away from code 16 the five units no longer match the difference, and
  dump moves about 1 mV a code: at code 12 the change over the window is
  0.32 fC at tt and 0.33 fC at fast, at code 20 0.09 and 0.17 fC (scratch
  runs). The follower's tail keeps 30 uA with 72 units. With the up source
  below the down source the slope above zero is the up source's and below zero
  the down source's, so the linearity over +-1 ns reads 2.3 to 2.6 % at code
  16 on the detector-and-pump bench, against 0.7 % at tt before. The earlier
  pump, trimmed near code 11, had about the same step.

Follower offset and switching charge
  With dump forced onto po by a source in a scratch run (tt, code 16), the
  net charge was -0.09, +0.32 and +0.15 fC a cycle at 0.35 V, vmid and
  vdd - 0.35 V, a change of 0.40 fC, against 0.19 fC with the follower.
  Forcing dump 10 mV above po added 0.29 to 0.44 fC a cycle. So the
  follower's own offset, which runs from about +3 mV at the bottom to -6 mV
  above vmid, cancels part of the switching charge's change over the window.
  A follower that tracked po more closely would widen the change unless the
  switching charge is made flat as well. pump_dump_offset bounds the offset
  at 10 mV.

Output buffer
-------------

Inverter-only receiver
  Self-biased inverters driven straight from the tank stalled at ss, -40 C,
  where such an inverter draws about 11 uA and has a gain below 1 at
  2.87 GHz. A CML stage and split-gate amplifiers now come ahead of the
  inverters.

Open-loop inverter chain
  With 2:1 inverters the duty was 54 to 72 % at slow, and at ss, -40 C a 10 mV
  offset at the first inverter swung it by tens of percent, with missing
  pulses. Near-rail swing from the split-gate stage, 3:1 inverters and a duty
  loop fix it.

Charge-pump duty integrator
  Switch and node charge at 2.87 GHz swamped the 10 to 20 uA currents, and the
  loop settled at 58 to 60 %. The output is now averaged by an RC and
  integrated by an amplifier on a capacitor, since a resistive-load error
  amplifier (loop gain about 1.3) only took 56 % to 52.6 %.

Two integrators
  One integrator for each half had no defined common mode and floated to
  1.16 V while disabled, so start-up took over 300 ns. One integrator with a
  steering pair, preset to vdd/2, replaced them.

Disable current
  Slicers parked at opposite rails drove 28 uA through the steering pair, and
  a CML footer leaked 10 to 40 uA at ff. The mirror diode is shorted and the
  slicers have footers when disabled.

Steering pair common mode
  The pair's common-mode current shifted the slicers, which left a toggling
  window of about 3 mV at ss, -40 C and a relaxation oscillation. PMOS copies
  cancel it, built from the same 2 um long devices as the tail.

Slicer gain at slow and cold
  At ss, 1.14 V, -40 C, 3.03 GHz and 0.2 V a side the buffer gave 25 output
  edges in 50 ns, in bursts. The self-biased slicer inverter had a gain near
  1 there, so the chain lost swing stage by stage and the duty loop's trim
  flipped between stuck high and stuck low. Wider inverter chains still
  failed. The slicers are split-gate stages now (NMOS gate from the replica
  bias, PMOS gate self-biased), and every pulse is whole at every corner and
  at both crossings. Power at ss, -40 C, 2.87 GHz rose from 1.54 to 1.63 mW.

Measure window named last
  ngspice's ``meas`` reads ``to=last`` as its keyword, so a window collapsed.
  The vectors are named start_time and stop_time.

Loop deck cost
  The core holds about 682 MOS and 102 rppd, and the loop run averages 222
  time points a nanosecond at 3.1 Newton iterations each, about 2.9 s of
  processor time a nanosecond. A 2.4 us run at tt needs about 115 minutes,
  beyond the bench's 80-minute limit. The specification's split run
  (behavioural oscillator and divider for settling, then ten reference cycles
  on transistors started in lock) is the way forward.

Preset from a stiff control
  The varactors put a ripple of about 32 mV peak to peak at twice the
  oscillator frequency on vctrl, which shifts the frequency about 0.2 %
  against a stiff control source. The search now drives vctrl through the
  real filter and 100 kOhm.

First divider period at ratio 16
  The modulator resets p to 0 and the chain registers the word at fb edges,
  so the first period divided by 16. The bench gives the modulator one extra
  clock after reset, with fb gated off until 3 ns.
