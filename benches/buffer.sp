buffer: output buffer duty cycle at 2.87 GHz into 100 fF

* supplies: the buffer alone on vdd, the bench parts on a second rail
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* tank: differential sine at vdd +- 0.25 V, 100 Ohm a side
* The top of the oscillator's range is run by setting tank_freq and tank_swing.
.param tank_freq=2.87g
.param tank_swing=0.25
vtankp tankp 0 sin({vdd} {tank_swing} {tank_freq} 0 0 0)
vtankn tankn 0 sin({vdd} {tank_swing} {tank_freq} 0 0 180)
rtankp tankp senseinp 100
rtankn tankn inn 100
* ammeter for the input capacitance
vsenseinp senseinp inp 0

* enable: low until 2 ns, then high, 80 ps edges into a kit buffer
venable enable_src 0 pulse(0 {vdd} 2n 80p 80p 1 2)
renable enable_src enable_in 1k
xenable en enable_in vbench 0 sg13g2_buf_1

* bias block, enabled from the start, its other outputs into NMOS diodes like their consumers
vbiasen biasen_in 0 {vdd}
xbiasen biasen biasen_in vbench 0 sg13g2_buf_1
xbias biasen ib_pfd ib_pump ib_vco ib_div ib_cmp ibias vmid vlow vhigh vbench 0 bias
xmload1 ib_pfd ib_pfd 0 0 sg13_lv_nmos w=1u l=1u
xmload2 ib_pump ib_pump 0 0 sg13_lv_nmos w=1u l=1u
xmload3 ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=1u
xmload4 ib_div ib_div 0 0 sg13_lv_nmos w=1u l=1u
xmload5 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u

xdut inp inn en ibias out vdd 0 outbuf
* specified load
cload out 0 100f

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* 50 steps a cycle (duty, power and input capacitance within 0.1 % of those at 100); the loop
* settles within 250 ns of the enable
tran 7p 300n 0 7p

* duty, periods, power and input capacitance, measured by buffer_measure.py
wrdata buffer.txt v(vdd) i(vsupply) v(out) v(tankp) v(inp) i(vsenseinp)
.endc
.end
