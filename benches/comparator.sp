comparator testbench: 2 mV decisions on every tap, decision time, kickback, power and the window watch on a loaded vctrl

vsupply vdd 0 {vdd}
vmeter vdd vdd_cmp 0

* clk: 100 MHz, rising at 5 ns, 50 ps edges through 100 Ohm into a kit buffer
vclock clock_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clock_src clock_in 100
xbuf_clock clk clock_in vdd 0 sg13g2_buf_1
xw_clk clk 0 cparasitic c=5f

* tap bits, changed on the falling clk edge at the start of each case
* 0-30 ns 00 (preamble), 30 00, 70 00, 110 11, 150 11, 190 01, 230 01, 270 10, 310 10
vtap0 tap0_src 0 pwl(0 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n {vdd} 270n {vdd} 270.1n 0)
vtap1 tap1_src 0 pwl(0 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n 0 270n 0 270.1n {vdd})
rtap0 tap0_src tap0_in 100
rtap1 tap1_src tap1_in 100
xbuf_tap0 tap0 tap0_in vdd 0 sg13g2_buf_1
xbuf_tap1 tap1 tap1_in vdd 0 sg13g2_buf_1
xw_tap0 tap0 0 cparasitic c=5f
xw_tap1 tap1 0 cparasitic c=5f

* references: the bias block's tap outputs, each a fixed 0.39 V from its rail
* Each tap comes from a reference current in an rppd resistor, about 39 kOhm, with 0.5 pF to ground.
vlow_src vlow_set 0 {0.39}
rlow_src vlow_set vlow 39k
vhigh_src vhigh_set 0 {vdd - 0.39}
rhigh_src vhigh_set vhigh 39k
vmid_src vmid_set 0 {vdd / 2}
rmid_src vmid_set vmid 4k
xc_vlow vlow 0 cparasitic c=0.5p
xc_vhigh vhigh 0 cparasitic c=0.5p
xc_vmid vmid 0 cparasitic c=2p

* inputs, each case 40 ns
* The selected input sits 2 mV off its reference. The other inputs sit 20 mV the other way,
* so a wrong choice of preamplifier or a code read against vmid gives a wrong decision.
* Code 00 compares tcap with vctrl, which sits 20 mV above vmid for it.
.param vm = {vdd / 2}
.param vl = {0.39}
.param vh = {vdd - 0.39}
vtcap_src tcap_src 0 pwl(0 {vm + 18m} 30n {vm + 18m} 30.1n {vm + 22m} 70n {vm + 22m} 70.1n {vm + 18m}
+ 110n {vm + 18m} 110.1n {vm - 20m} 150n {vm - 20m} 150.1n {vm + 20m} 190n {vm + 20m} 190.1n {vm})
vvctrl_src vctrl_src 0 pwl(0 {vm + 20m} 30n {vm + 20m} 30.1n {vm + 20m} 70n {vm + 20m} 70.1n {vm + 20m}
+ 110n {vm + 20m} 110.1n {vm + 2m} 150n {vm + 2m} 150.1n {vm - 2m} 190n {vm - 2m} 190.1n {vl + 2m}
+ 230n {vl + 2m} 230.1n {vl - 2m} 270n {vl - 2m} 270.1n {vh + 2m} 310n {vh + 2m} 310.1n {vh - 2m})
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
* Three copies lock at vlow + 30 mV, vmid and vhigh - 30 mV. Each vctrl carries the whole filter
* and is held only through 1 MOhm, which sets the operating point and gives under 0.05 fC over the
* run. The clock runs three cycles on code 01, none on the edge where the code turns to 10, three
* on 10 and none where it turns back, as the watch does.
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

vwatch_low watch_low_set 0 {vl + 30m}
vwatch_mid watch_mid_set 0 {vm}
vwatch_high watch_high_set 0 {vh - 30m}
xwatch_low watch_low_set watch_low vmid vdd comparator_watch_load
xwatch_mid watch_mid_set watch_mid vmid vdd comparator_watch_load
xwatch_high watch_high_set watch_high vmid vdd comparator_watch_load
vkick_watch_low watch_low pin_watch_low 0
vkick_watch_mid watch_mid pin_watch_mid 0
vkick_watch_high watch_high pin_watch_high 0
xtcap_watch_low vmid tcap_watch_low comparator_watch_tcap
xtcap_watch_mid vmid tcap_watch_mid comparator_watch_tcap
xtcap_watch_high vmid tcap_watch_high comparator_watch_tcap
xcmp_watch_low pin_watch_low tcap_watch_low vmid vlow vhigh watch_tap0 watch_tap1 watch_clk ibias
+ out_watch_low vdd 0 comparator
xcmp_watch_mid pin_watch_mid tcap_watch_mid vmid vlow vhigh watch_tap0 watch_tap1 watch_clk ibias
+ out_watch_mid vdd 0 comparator
xcmp_watch_high pin_watch_high tcap_watch_high vmid vlow vhigh watch_tap0 watch_tap1 watch_clk ibias
+ out_watch_high vdd 0 comparator
xw_out_watch_low out_watch_low 0 cparasitic c=10f
xw_out_watch_mid out_watch_mid 0 cparasitic c=10f
xw_out_watch_high out_watch_high 0 cparasitic c=10f

* vctrl of one lock point: the filter with its preset off and the oscillator's control input
* The control input is its smallest capacitance over the window, 1.0 pF, which gives the largest
* change of vctrl for a charge. Its leakage is a steady current that the hold resistor takes.
* The oscillator itself stays out, because three copies of it made the run eight times longer.
.subckt comparator_watch_load set vctrl vmid vdd
rhold set vctrl 1meg
rpreset preset_in 0 100
xbuf_preset preset preset_in vdd 0 sg13g2_buf_1
xfilter vctrl preset vmid vdd 0 filter
xc_control vctrl 0 cparasitic c=1p
* pump output and route, estimated
xw_vctrl vctrl 0 cparasitic c=30f
.ends comparator_watch_load

* tcap held at vmid by the pump's hold switch, about 2 kOhm
.subckt comparator_watch_tcap vmid tcap
rhold vmid tcap 2k
xc_tcap tcap 0 cparasitic c=0.5p
.ends comparator_watch_tcap

* Gear with a 10 ps step, since trapezoidal integration stopped with a time step too small on a
* falling clock edge once the oscillator's varactors sat on vctrl (and Gear with a 20 ps step at slow)
.options method=gear
.tran 5p 360n 0 10p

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
* The first clock of a case comes 5 ns after the input step or tap change. A tap change swings
* the first pair's gates by up to 0.2 V and the ladder tap takes their charge, so the
* preamplifier has not settled by then. That decision is counted apart (first_clock_wrong).
let wrong = 0
let first_wrong = 0
let worst = 0
let kick = 0
let kick_net = 0
let kick_tcap = 0
let case = 0
while case < 8
  let start = 30e-9 + 40e-9 * case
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

  * kickback on the third clock of a case into the selected input: peak of the running charge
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
    if case < 2
      meas tran charge integ i(vkick_tcap) from=$&window_start to=$&window_end
    else
      meas tran charge integ i(vkick) from=$&window_start to=$&window_end
    end
    if charge = 1
      echo "error: kickback charge not measured"
      quit 1
    end
    if case < 2 & abs(charge) > kick_tcap
      let kick_tcap = abs(charge)
    end
    if case >= 2 & abs(charge) > kick
      let kick = abs(charge)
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
foreach point watch_low watch_mid watch_high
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
meas tran supply_a avg i(vmeter) from=30n to=350n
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
