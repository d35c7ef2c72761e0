comparator testbench: 2 mV decisions on every tap, decision time, kickback, power and the window watch on a loaded vctrl

vsupply vdd 0 {vdd}
vmeter vdd vdd_cmp 0

* clk: 100 MHz, rising at 5 ns, 50 ps edges through 100 Ohm into a kit buffer
vclock clock_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clock_src clock_in 100
xbuf_clock clk clock_in vdd 0 sg13g2_buf_1
xw_clk clk 0 cparasitic c=5f

* tap bits, changed on the falling clk edge at the start of each slot of 40 ns
* 0-30 ns 01 (preamble, read as 0), 30 01, 70 01, 110 00, 150 00, 190 00 (settling), 230 00, 270 00,
* 310 10 (settling for two slots), 390 10, 430 10
vtap0 tap0_src 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
vtap1 tap1_src 0 pwl(0 0 310n 0 310.1n {vdd})
rtap0 tap0_src tap0_in 100
rtap1 tap1_src tap1_in 100
xbuf_tap0 tap0 tap0_in vdd 0 sg13g2_buf_1
xbuf_tap1 tap1 tap1_in vdd 0 sg13g2_buf_1
xw_tap0 tap0 0 cparasitic c=5f
xw_tap1 tap1 0 cparasitic c=5f

* references: the bias block's tap outputs, each a fixed 0.39 V from its rail
* Each tap comes from a reference current in an rppd resistor of about 17.5 kOhm, with 0.5 pF.
vlow_src vlow_set 0 {0.39}
rlow_src vlow_set vlow 17.5k
vhigh_src vhigh_set 0 {vdd - 0.39}
rhigh_src vhigh_set vhigh 17.5k
vmid_src vmid_set 0 {vdd / 2}
rmid_src vmid_set vmid 4k
xc_vlow vlow 0 cparasitic c=0.5p
xc_vhigh vhigh 0 cparasitic c=0.5p
xc_vmid vmid 0 cparasitic c=2p

* inputs, each slot 40 ns
* The selected input sits 2 mV off its reference. The other inputs sit 20 mV the other way,
* so a wrong choice of stage gives a wrong decision. Code 00 compares tcap with vctrl near vlow,
* where the trim stage's NMOS pair runs out of headroom, and near vmid. The cases go from the
* low end of the window to the high end, with settling slots after each move of vctrl's common
* mode, because such a move kicks the window tap through the gate of its pair. In lock vctrl
* moves slowly, but a 0.19 V step of vctrl here kicks vhigh by over 10 mV, which then settles
* through the tap's resistor.
.param vm = {vdd / 2}
.param vl = {0.39}
.param vh = {vdd - 0.39}
vtcap_src tcap_src 0 pwl(0 {vl - 18m} 70n {vl - 18m} 70.1n {vl + 18m} 110n {vl + 18m} 110.1n {vl - 18m}
+ 150n {vl - 18m} 150.1n {vl + 18m} 190n {vl + 18m} 190.1n {vm + 18m} 230n {vm + 18m} 230.1n {vm + 22m}
+ 270n {vm + 22m} 270.1n {vm + 18m} 310n {vm + 18m} 310.1n {vh + 18m} 390n {vh + 18m} 390.1n {vh - 18m}
+ 430n {vh - 18m} 430.1n {vh + 18m})
vvctrl_src vctrl_src 0 pwl(0 {vl - 2m} 30n {vl - 2m} 30.1n {vl + 2m} 70n {vl + 2m} 70.1n {vl - 2m}
+ 110n {vl - 2m} 110.1n {vl - 20m} 150n {vl - 20m} 150.1n {vl + 20m} 190n {vl + 20m} 190.1n {vm + 20m} 310n {vm + 20m} 310.1n {vh - 2m}
+ 390n {vh - 2m} 390.1n {vh + 2m} 430n {vh + 2m} 430.1n {vh - 2m})
rtcap tcap_src tcap 200
rvctrl vctrl_src vctrl 200
* tcap load: the trim capacitor (0.5 pF), estimated
xc_tcap tcap 0 cparasitic c=0.5p

* vctrl loads
* The oscillator's own control input is used, idle on its coil, so that its varactors bring their
* capacitance and leakage at each corner and control voltage.
* The rest of the filter is left out because the source would then charge C1 through R1 and sit
* millivolts off its setting for the whole case. The filter's drawn C2 and the pump output and
* route stay as estimates.
vidle idle_in 0 0
xbuf_idle idle idle_in vdd 0 sg13g2_buf_1
xvco tankp tankn vctrl idle idle idle idle vmid idle ibias_vco vdd 0 vco
xcoil tankp tankn vdd coil
xc_vctrl vctrl 0 cparasitic c=2.03p
vkick vctrl vctrl_pin 0
vkick_tcap tcap tcap_pin 0

* bias: 10 uA sourced by a PMOS mirror like the bias block's outputs
iref ref_gate 0 10u
xmp_ref ref_gate ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xmp_out ibias ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xw_ibias ibias 0 cparasitic c=10f
xmp_vco ibias_vco ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2

xdut vctrl_pin tcap_pin vmid vlow vhigh tap0 tap1 clk ibias out vdd_cmp 0 comparator
* estimated load: a controller flip-flop input and its route
xw_out out 0 cparasitic c=10f

* window watch, as the lock detector runs it
* Two copies lock at vlow + 30 mV and vhigh - 30 mV, the lock points nearest a tap, where the
* stage of that tap is closest to changing state. Each vctrl carries the whole filter and the
* oscillator's control input, and is held only through 1 MOhm, which sets the operating point.
* The clock runs three cycles on code 01, none on the edge where the code turns to 10, three on
* 10 and none where it turns back, as the watch does.
vwatch_clock watch_clock_src 0 pwl(0 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd}
+ 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0
+ 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0)
rwatch_clock watch_clock_src watch_clock_in 100
xbuf_watch_clock watch_clk watch_clock_in vdd 0 sg13g2_buf_1
xw_watch_clk watch_clk 0 cparasitic c=5f
vwatch_tap0 watch_tap0_src 0 pwl(0 {vdd} 75n {vdd} 75.05n 0 115n 0 115.05n {vdd})
vwatch_tap1 watch_tap1_src 0 pwl(0 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0)
rwatch_tap0 watch_tap0_src watch_tap0_in 100
rwatch_tap1 watch_tap1_src watch_tap1_in 100
xbuf_watch_tap0 watch_tap0 watch_tap0_in vdd 0 sg13g2_buf_1
xbuf_watch_tap1 watch_tap1 watch_tap1_in vdd 0 sg13g2_buf_1
xw_watch_tap0 watch_tap0 0 cparasitic c=5f
xw_watch_tap1 watch_tap1 0 cparasitic c=5f

* window watch references, apart from the bench's own so that its input steps stay away
vwatch_vlow_src watch_vlow_set 0 {0.39}
rwatch_vlow_src watch_vlow_set watch_vlow 17.5k
vwatch_vhigh_src watch_vhigh_set 0 {vdd - 0.39}
rwatch_vhigh_src watch_vhigh_set watch_vhigh 17.5k
vwatch_vmid_src watch_vmid_set 0 {vdd / 2}
rwatch_vmid_src watch_vmid_set watch_vmid 4k
xc_watch_vlow watch_vlow 0 cparasitic c=0.5p
xc_watch_vhigh watch_vhigh 0 cparasitic c=0.5p
xc_watch_vmid watch_vmid 0 cparasitic c=2p

* each copy its own bias current
xmp_watch_low ibias_watch_low ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xmp_watch_high ibias_watch_high ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xw_ibias_watch_low ibias_watch_low 0 cparasitic c=10f
xw_ibias_watch_high ibias_watch_high 0 cparasitic c=10f

vwatch_low watch_low_set 0 {vl + 30m}
vwatch_high watch_high_set 0 {vh - 30m}
xwatch_low watch_low_set watch_low watch_vmid ref_gate vdd comparator_watch_load
xwatch_high watch_high_set watch_high watch_vmid ref_gate vdd comparator_watch_load
vkick_watch_low watch_low pin_watch_low 0
vkick_watch_high watch_high pin_watch_high 0
xtcap_watch_low pin_watch_low tcap_watch_low comparator_watch_tcap
xtcap_watch_high pin_watch_high tcap_watch_high comparator_watch_tcap
xcmp_watch_low pin_watch_low tcap_watch_low watch_vmid watch_vlow watch_vhigh watch_tap0 watch_tap1
+ watch_clk ibias_watch_low out_watch_low vdd 0 comparator
xcmp_watch_high pin_watch_high tcap_watch_high watch_vmid watch_vlow watch_vhigh watch_tap0 watch_tap1
+ watch_clk ibias_watch_high out_watch_high vdd 0 comparator
xw_out_watch_low out_watch_low 0 cparasitic c=10f
xw_out_watch_high out_watch_high 0 cparasitic c=10f

* vctrl of one lock point: the filter with its preset off and the oscillator's control input
* The oscillator is idle on its coil, so its varactors bring their capacitance and leakage at the
* lock point. The leakage is a steady current that the hold resistor takes.
.subckt comparator_watch_load set vctrl vmid ref_gate vdd
rhold set vctrl 1meg
rpreset preset_in 0 100
xbuf_preset preset preset_in vdd 0 sg13g2_buf_1
xfilter vctrl preset vmid vdd 0 filter
vidle idle_in 0 0
xbuf_idle idle idle_in vdd 0 sg13g2_buf_1
xmp_vco ibias_vco ref_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xvco tankp tankn vctrl idle idle idle idle vmid idle ibias_vco vdd 0 vco
xcoil tankp tankn vdd coil
* pump output and route, estimated
xw_vctrl vctrl 0 cparasitic c=30f
.ends comparator_watch_load

* tcap held at vctrl by the pump's hold switch, about 2 kOhm
* It joins the comparator's side of the ammeter, so the ammeter takes the charge into tcap too.
.subckt comparator_watch_tcap vctrl tcap
rhold vctrl tcap 2k
xc_tcap tcap 0 cparasitic c=0.5p
.ends comparator_watch_tcap

* Gear with a 15 ps step, since trapezoidal integration stopped with a time step too small on a
* falling clock edge once the oscillator's varactors sat on vctrl (and Gear with a 20 ps step at slow).
* Against 10 ps every figure moved by under 0.3 % but the window charge, a net charge under a tenth
* of its row's 1 fC, which read 0.022, 0.0095 and 0.099 fC at tt, slow and fast against 0.027, 0.013
* and 0.050 fC, so that figure is not resolved at either step.
.options method=gear
.tran 5p 480n 0 15p

.control
set num_threads=1
run

let vsup = -1
meas tran vsup avg v(vdd) from=1n to=2n
if vsup <= 0
  echo "error: supply not measured"
  quit 1
end
let half = vsup / 2

* decisions: four clocks a case, expected 1 on even cases
* The first clock of a case comes 5 ns after the input step or tap change, before the first
* stages have settled, so that decision is counted apart (first_clock_wrong).
let wrong = 0
let first_wrong = 0
let worst = 0
let kick = 0
let kick_net = 0
let kick_tcap = 0
let case = 0
while case < 8
  let slot = case + floor((case + 2) / 6) + 2 * floor((case + 2) / 8)
  let start = 30e-9 + 40e-9 * slot
  let expect = 1 - (case - 2 * floor(case / 2))

  * decision time from the clock edge just before out flips
  let tclk = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$&start
  let second_from = start + 10e-9
  let tclk2 = -1
  meas tran tclk2 when v(clk)=$&half rise=1 td=$&second_from
  if tclk <= 0 | tclk2 <= tclk
    echo "error: clk edge not found"
    quit 1
  end
  let tout = -1
  if expect > 0
    meas tran tout when v(out)=$&half rise=1 td=$&start
  else
    meas tran tout when v(out)=$&half fall=1 td=$&start
  end
  let delay = 10e-9
  if tout > tclk & tout < tclk2
    let delay = tout - tclk
  end
  if tout > tclk2 & tout < tclk2 + 10e-9
    let delay = tout - tclk2
  end
  if delay > worst
    let worst = delay
  end

  * out level just before each following clock
  let cycle = 0
  while cycle < 4
    let at = start + 14.5e-9 + 10e-9 * cycle
    * out may ring a little below ground, so the unmeasured mark sits far below it
    let level = -10
    meas tran level find v(out) at=$&at
    if level < -1
      echo "error: out level not measured"
      quit 1
    end
    let miss = 0
    if expect > 0
      if level < 0.8 * vsup
        let miss = 1
      end
    else
      if level > 0.2 * vsup
        let miss = 1
      end
    end
    if cycle = 0
      let first_wrong = first_wrong + miss
    else
      let wrong = wrong + miss
    end
    let cycle = cycle + 1
  end

  * kickback on the third clock of a case: peak of the running charge into vctrl, and into
  * tcap as well on code 00, where both are inputs
  let edge = -1
  let edge_from = start + 24e-9
  meas tran edge when v(clk)=$&half rise=1 td=$&edge_from
  if edge <= 0
    echo "error: clk edge for kickback not found"
    quit 1
  end
  let window_start = edge - 0.5e-9
  let step = 1
  while step <= 100
    let window_end = window_start + 0.1e-9 * step
    let charge = 1
    meas tran charge integ i(vkick) from=$&window_start to=$&window_end
    let charge_tcap = 1
    meas tran charge_tcap integ i(vkick_tcap) from=$&window_start to=$&window_end
    if charge = 1 | charge_tcap = 1
      echo "error: kickback charge not measured"
      quit 1
    end
    if abs(charge) > kick
      let kick = abs(charge)
    end
    if case < 4 & abs(charge_tcap) > kick_tcap
      let kick_tcap = abs(charge_tcap)
    end
    let step = step + 1
  end
  if abs(charge) > kick_net
    let kick_net = abs(charge)
  end
  let case = case + 1
end

* window watch: net charge into vctrl over the check and the largest change of vctrl
* The check starts at 40 ns and vctrl has settled back through R1 by 300 ns. The decision of the
* third clock on each code is read just before the code changes, 1 on code 01 and 0 on code 10.
let window_charge = 0
let window_peak = 0
let window_wrong = 0
foreach point watch_low watch_high
  let charge = 1
  meas tran charge integ i(vkick_$point) from=40n to=300n
  let start_v = -1
  meas tran start_v find v($point) at=40n
  let top_v = -1
  meas tran top_v max v($point) from=40n to=300n
  let bottom_v = -1
  meas tran bottom_v min v($point) from=40n to=300n
  if charge = 1 | start_v < 0 | top_v < 0 | bottom_v < 0
    echo "error: window check of $point not measured"
    quit 1
  end
  if abs(charge) > window_charge
    let window_charge = abs(charge)
  end
  if top_v - start_v > window_peak
    let window_peak = top_v - start_v
  end
  if start_v - bottom_v > window_peak
    let window_peak = start_v - bottom_v
  end
  let low_read = -10
  meas tran low_read find v(out_$point) at=74n
  let high_read = -10
  meas tran high_read find v(out_$point) at=114n
  if low_read < -1 | high_read < -1
    echo "error: window decision of $point not measured"
    quit 1
  end
  if low_read < 0.8 * vsup
    let window_wrong = window_wrong + 1
  end
  if high_read > 0.2 * vsup
    let window_wrong = window_wrong + 1
  end
end

let supply_a = -1
meas tran supply_a avg i(vmeter) from=30n to=470n
if supply_a <= 0
  echo "error: supply current not measured"
  quit 1
end

let decision_ns = worst * 1e9
let kickback_fc = kick * 1e15
let kickback_tcap_fc = kick_tcap * 1e15
let kickback_net_fc = kick_net * 1e15
let power_uw = supply_a * vsup * 1e6
echo "wrong_decisions = $&wrong"
echo "first_clock_wrong = $&first_wrong"
echo "decision_ns = $&decision_ns"
echo "kickback_fc = $&kickback_fc"
echo "kickback_tcap_fc = $&kickback_tcap_fc"
echo "kickback_net_fc = $&kickback_net_fc"
echo "power_uw = $&power_uw"
let window_charge_fc = window_charge * 1e15
let window_peak_mv = window_peak * 1e3
echo "window_charge_fc = $&window_charge_fc"
echo "window_peak_mv = $&window_peak_mv"
echo "window_wrong_decisions = $&window_wrong"
.endc

.end
