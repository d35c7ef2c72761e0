* bias testbench: start-up from a supply ramp, output currents, ladder taps and compliance

* supply ramped from 0 in 1 us, with an ammeter into the bias alone
vsupply vdd 0 dc 0 pwl(0 0 1u {vdd})
vbias_meter vdd vdd_bias 0

* en held high through a kit buffer
ren vdd en_in 1k
xbuf_en en en_in vdd 0 sg13g2_buf_1

xdut en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd_bias 0 bias

* consumer diodes behind ammeters
vm_pfd ib_pfd d_pfd 0
xmn_pfd d_pfd d_pfd 0 0 sg13_lv_nmos w=2u l=1u
vm_pump ib_pump d_pump 0
xmn_pump d_pump d_pump 0 0 sg13_lv_nmos w=2u l=1u
vm_vco ib_vco d_vco 0
xmn_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=1u
vm_div ib_div d_div 0
xmn_div d_div d_div 0 0 sg13_lv_nmos w=2u l=1u
vm_cmp ib_cmp d_cmp 0
xmn_cmp d_cmp d_cmp 0 0 sg13_lv_nmos w=2u l=1u
vm_buf ib_buf d_buf 0
xmn_buf d_buf d_buf 0 0 sg13_lv_nmos w=2u l=1u

* bias routes, estimated
xw_pfd ib_pfd 0 cparasitic c=10f
xw_pump ib_pump 0 cparasitic c=10f
xw_vco ib_vco 0 cparasitic c=10f
xw_div ib_div 0 cparasitic c=10f
xw_cmp ib_cmp 0 cparasitic c=10f
xw_buf ib_buf 0 cparasitic c=10f

* vmid loads: the filter held in preset, and the route to the pump, oscillator and comparator
rpreset vdd preset_in 1k
xbuf_preset preset preset_in vdd 0 sg13g2_buf_1
xfilter vctrl preset vmid vdd 0 filter
xw_vmid vmid 0 cparasitic c=40f

* comparator reference inputs, estimated as routes and gates
xw_vlow vlow 0 cparasitic c=15f
xw_vhigh vhigh 0 cparasitic c=15f

* second copy on a steady supply, for the output compliance sweep
vsteady vdd2 0 {vdd}
ren2 vdd2 en2_in 1k
xbuf_en2 en2 en2_in vdd2 0 sg13g2_buf_1
xcomply en2 c_pfd c_pump c_vco c_div c_cmp c_buf vmid2 vlow2 vhigh2 vdd2 0 bias
vout vout 0 0.6
vc_pfd c_pfd vout 0
vc_pump c_pump vout 0
vc_vco c_vco vout 0
vc_div c_div vout 0
vc_cmp c_cmp vout 0
vc_buf c_buf vout 0

.options method=trap
.tran 2n 6u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run

* start-up and settled values, measured by bias_measure.py
wrdata bias_start.txt v(vdd) i(vbias_meter) v(vmid) v(vlow) v(vhigh)
+ i(vm_pfd) i(vm_pump) i(vm_vco) i(vm_div) i(vm_cmp) i(vm_buf)
+ v(d_pfd) v(d_pump) v(d_vco) v(d_div) v(d_cmp) v(d_buf)

* compliance: every output swept over 0.3 to 0.9 V at once
dc vout 0.3 0.9 0.01
wrdata bias_sweep.txt i(vc_pfd) i(vc_pump) i(vc_vco) i(vc_div) i(vc_cmp) i(vc_buf)
.endc

.end
