comparator testbench: 2 mV decisions on every tap, decision time, kickback into vctrl and power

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

* references: the bias block's 16 kOhm ladder, lumped between its taps
rl_top vdd vhigh 5.2k
rl_high vhigh vmid 2.8k
rl_low vmid vlow 2.8k
rl_bottom vlow 0 5.2k
xw_vmid vmid 0 cparasitic c=15f
xw_vlow vlow 0 cparasitic c=15f
xw_vhigh vhigh 0 cparasitic c=15f

* inputs, each case 40 ns
* The selected input sits 2 mV off its reference. The other input sits 20 mV the other way,
* so a wrong mux choice gives a wrong decision.
.param vm = {vdd / 2}
.param vl = {0.325 * vdd}
.param vh = {0.675 * vdd}
vtcap_src tcap_src 0 pwl(0 {vm - 2m} 30n {vm - 2m} 30.1n {vm + 2m} 70n {vm + 2m} 70.1n {vm - 2m}
+ 110n {vm - 2m} 110.1n {vm - 20m} 150n {vm - 20m} 150.1n {vm + 20m} 190n {vm + 20m} 190.1n {vm})
vvctrl_src vctrl_src 0 pwl(0 {vm + 20m} 30n {vm + 20m} 30.1n {vm - 20m} 70n {vm - 20m} 70.1n {vm + 20m}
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

* Gear and a 10 ps step limit, because with the oscillator's varactors on vctrl the run stopped on a
* falling clock edge with a time step too small (trapezoidal at tt, Gear with 20 ps at slow)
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
.endc

.end
