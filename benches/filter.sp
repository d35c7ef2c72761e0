* filter testbench: preset settling from both window edges, off-state leakage, zero and pole

* preset from a pulse with 80 ps edges, through a kit buffer, at 0.1 us
vsupply vdd 0 {vdd}
vpreset preset_src 0 pulse(0 {vdd} 100n 80p 80p 10u 20u)
rpreset preset_src preset_in 50
xbuf_preset preset preset_in vdd 0 sg13g2_buf_1
ren vdd en_in 1k
xbuf_en en en_in vdd 0 sg13g2_buf_1

* vctrl loads
* The oscillator's own control input is used, idle on its coil, so that its varactors bring their
* capacitance and leakage at each corner and control voltage. Pump output, comparator input and
* route are estimated.
vidle idle_in 0 0
xbuf_idle idle idle_in vdd 0 sg13g2_buf_1

* settling from the low window edge, each filter with a bias of its own for vmid
xbias_low en pfd_l pump_l vco_l div_l cmp_l buf_l vmid_l vlow_l vhigh_l vdd 0 bias
xfilter_low vctrl_l preset vmid_l vdd 0 filter
xvco_l tankp_l tankn_l vctrl_l idle idle idle idle vmid_l idle vco_l vdd 0 vco
xcoil_l tankp_l tankn_l vdd coil
xw_vctrl_l vctrl_l 0 cparasitic c=30f
xw_vmid_l vmid_l 0 cparasitic c=40f

* settling from the high window edge
xbias_high en pfd_h pump_h vco_h div_h cmp_h buf_h vmid_h vlow_h vhigh_h vdd 0 bias
xfilter_high vctrl_h preset vmid_h vdd 0 filter
xvco_h tankp_h tankn_h vctrl_h idle idle idle idle vmid_h idle vco_h vdd 0 vco
xcoil_h tankp_h tankn_h vdd coil
xw_vctrl_h vctrl_h 0 cparasitic c=30f
xw_vmid_h vmid_h 0 cparasitic c=40f

* bias outputs into consumer diodes
* The oscillators take ib_vco, and the third oscillator takes ib_div of the high side.
xmn_pfd_l pfd_l pfd_l 0 0 sg13_lv_nmos w=2u l=1u
xmn_pump_l pump_l pump_l 0 0 sg13_lv_nmos w=2u l=1u
xmn_div_l div_l div_l 0 0 sg13_lv_nmos w=2u l=1u
xmn_cmp_l cmp_l cmp_l 0 0 sg13_lv_nmos w=2u l=1u
xmn_buf_l buf_l buf_l 0 0 sg13_lv_nmos w=2u l=1u
xmn_pfd_h pfd_h pfd_h 0 0 sg13_lv_nmos w=2u l=1u
xmn_pump_h pump_h pump_h 0 0 sg13_lv_nmos w=2u l=1u
xmn_cmp_h cmp_h cmp_h 0 0 sg13_lv_nmos w=2u l=1u
xmn_buf_h buf_h buf_h 0 0 sg13_lv_nmos w=2u l=1u

* off-state leakage: preset low, vctrl held at each window edge against a steady vmid
vpreset_off off_in 0 0
xbuf_off preset_off off_in vdd 0 sg13g2_buf_1
vmid_ref vmid_ref 0 {vdd/2}
vedge_low edge_low 0 0.35
vedge_high edge_high 0 {vdd-0.35}
xfilter_leak_low edge_low preset_off vmid_ref vdd 0 filter
xfilter_leak_high edge_high preset_off vmid_ref vdd 0 filter

* impedance: ac drive into a free filter with the same vctrl load
* The drive holds vctrl at vmid, because the varactors' leakage would pull a current-fed node away.
vdrive vctrl_ac 0 dc {vdd/2} ac 1
xfilter_ac vctrl_ac preset_off vmid_ref vdd 0 filter
xvco_ac tankp_ac tankn_ac vctrl_ac idle idle idle idle vmid_ref idle div_h vdd 0 vco
xcoil_ac tankp_ac tankn_ac vdd coil
xw_vctrl_ac vctrl_ac 0 cparasitic c=30f

.ic v(vctrl_l)=0.35 v(xfilter_low.c1top)=0.35
.ic v(vctrl_h)={vdd-0.35} v(xfilter_high.c1top)={vdd-0.35}

.options method=trap
.tran 2n 4u

.control
set num_threads=1
run

* settled vmid over the last 0.5 us
let vmid_low_end = -1
let vmid_high_end = -1
meas tran vmid_low_end avg v(vmid_l) from=3.5u to=4u
meas tran vmid_high_end avg v(vmid_h) from=3.5u to=4u
if vmid_low_end <= 0 | vmid_high_end <= 0
  echo "error: settled vmid not measured"
  quit 1
end

* last time either plate is 1 mV or more from vmid
let gap_low_ctrl = abs(v(vctrl_l) - vmid_low_end)
let gap_low_c1 = abs(v(xfilter_low.c1top) - vmid_low_end)
let gap_high_ctrl = abs(v(vctrl_h) - vmid_high_end)
let gap_high_c1 = abs(v(xfilter_high.c1top) - vmid_high_end)
let error_low = (gap_low_ctrl + gap_low_c1 + abs(gap_low_ctrl - gap_low_c1)) / 2
let error_high = (gap_high_ctrl + gap_high_c1 + abs(gap_high_ctrl - gap_high_c1)) / 2
let supply_v = -1
meas tran supply_v avg v(vdd) from=0 to=4u
if supply_v <= 0
  echo "error: supply not measured"
  quit 1
end
let half_supply = supply_v / 2
set half_supply = "$&half_supply"
let settled_low = -1
let settled_high = -1
let preset_edge = -1
meas tran settled_low when error_low=1m cross=last
meas tran settled_high when error_high=1m cross=last
meas tran preset_edge when v(preset)=$half_supply rise=1
if settled_low <= 0 | settled_high <= 0 | preset_edge <= 0
  echo "error: preset settling not measured"
  quit 1
end
let preset_low_us = (settled_low - preset_edge) * 1e6
let preset_high_us = (settled_high - preset_edge) * 1e6
let preset_us = preset_low_us
if preset_high_us > preset_low_us
  let preset_us = preset_high_us
end
set preset_low_us = "$&preset_low_us"
set preset_high_us = "$&preset_high_us"
set preset_us = "$&preset_us"

* leakage of the off switches, at the end of the run
let leak_low = -1
let leak_high = -1
meas tran leak_low avg i(vedge_low) from=3.5u to=4u
meas tran leak_high avg i(vedge_high) from=3.5u to=4u
if leak_low = -1 | leak_high = -1
  echo "error: leakage not measured"
  quit 1
end
let leak_na = 1e9 * abs(leak_low)
if abs(leak_high) > abs(leak_low)
  let leak_na = 1e9 * abs(leak_high)
end
set leak_na = "$&leak_na"

* C2 with its load from the impedance at 1 GHz, C1 and R1 from the impedance at 10 kHz
* The settling filters' vctrl has no DC path of its own, and with the varactors' leakage on it the
* operating point of the ac run was not found at ss, 1.14 V, -40 C. Both are held in preset for it.
alter @vpreset[pulse] = [ $&supply_v $&supply_v 0 1n 1n 1 2 ]
op
ac dec 10 1k 1g
let z_in = -1 / i(vdrive)
let z_re = real(z_in)
let z_im = imag(z_in)
let re_10k = 0
let im_10k = 0
let im_1g = 0
meas ac re_10k find z_re at=10k
meas ac im_10k find z_im at=10k
meas ac im_1g find z_im at=1g
if re_10k <= 0 | im_10k >= 0 | im_1g >= 0
  echo "error: filter impedance not measured"
  quit 1
end
let c_total = -1 / (2 * pi * 10e3 * im_10k)
let c2 = -1 / (2 * pi * 1e9 * im_1g)
let c1 = c_total - c2
let r1 = re_10k * (c_total / c1)^2
let zero_khz = 1e-3 / (2 * pi * r1 * c1)
let pole_mhz = 1e-6 * c_total / (2 * pi * r1 * c1 * c2)
let r1_kohm = r1 * 1e-3
let c1_pf = c1 * 1e12
let c2_loaded_pf = c2 * 1e12

echo "preset_us = $preset_us"
echo "preset_low_us = $preset_low_us"
echo "preset_high_us = $preset_high_us"
echo "leak_na = $leak_na"
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_loaded_pf = $&c2_loaded_pf"
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
.endc

.end
