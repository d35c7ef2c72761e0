* oro_spread_core: every analog block of the loop joined, for the loop decks
.subckt oro_spread_core ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode
+ band0 band1 band2 band3 p0 p1 p2 p3 sync tap0 tap1 cmp_clk out_en
+ clk_out fb cmp_out vctrl vdd vss
xloop ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode band0 band1 band2 band3
+ p0 p1 p2 p3 sync tap0 tap1 cmp_clk out_en fb_div fb cmp_out vctrl
+ band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b ib_vco ib_div ib_buf
+ vdd vss oro_spread_core_loop
xtank vctrl band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b
+ ib_vco ib_div ib_buf clk_out fb_div vdd vss oro_spread_core_tank
.ends oro_spread_core

* Everything but the oscillator, coil, divider and output buffer. The settling run of the loop
* bench puts its behavioural oscillator and divider in place of the tank part.
.subckt oro_spread_core_loop ref en pump_en force preset trim0 trim1 trim2 trim3 trim4 trim_mode
+ band0 band1 band2 band3 p0 p1 p2 p3 sync tap0 tap1 cmp_clk out_en fb_div fb cmp_out vctrl
+ band0_b band1_b band2_b band3_b vmid en_b p0_b p1_b p2_b p3_b sync_b out_en_b ib_vco ib_div ib_buf
+ vdd vss

* control inputs, one kit buffer each
xbuf_en en_b en vdd vss sg13g2_buf_1
xbuf_pump_en pump_en_b pump_en vdd vss sg13g2_buf_1
xbuf_force force_b force vdd vss sg13g2_buf_1
xbuf_preset preset_b preset vdd vss sg13g2_buf_1
xbuf_trim0 trim0_b trim0 vdd vss sg13g2_buf_1
xbuf_trim1 trim1_b trim1 vdd vss sg13g2_buf_1
xbuf_trim2 trim2_b trim2 vdd vss sg13g2_buf_1
xbuf_trim3 trim3_b trim3 vdd vss sg13g2_buf_1
xbuf_trim4 trim4_b trim4 vdd vss sg13g2_buf_1
xbuf_trim_mode trim_mode_b trim_mode vdd vss sg13g2_buf_1
xbuf_band0 band0_b band0 vdd vss sg13g2_buf_1
xbuf_band1 band1_b band1 vdd vss sg13g2_buf_1
xbuf_band2 band2_b band2 vdd vss sg13g2_buf_1
xbuf_band3 band3_b band3 vdd vss sg13g2_buf_1
xbuf_p0 p0_b p0 vdd vss sg13g2_buf_1
xbuf_p1 p1_b p1 vdd vss sg13g2_buf_1
xbuf_p2 p2_b p2 vdd vss sg13g2_buf_1
xbuf_p3 p3_b p3 vdd vss sg13g2_buf_1
xbuf_sync sync_b sync vdd vss sg13g2_buf_1
xbuf_tap0 tap0_b tap0 vdd vss sg13g2_buf_1
xbuf_tap1 tap1_b tap1 vdd vss sg13g2_buf_1
xbuf_cmp_clk cmp_clk_b cmp_clk vdd vss sg13g2_buf_1
xbuf_out_en out_en_b out_en vdd vss sg13g2_buf_1

* outputs to the logic, received by kit buffers
xbuf_fb fb fb_div vdd vss sg13g2_buf_1
xbuf_cmp_out cmp_out cmp_raw vdd vss sg13g2_buf_1

* bias
xbias en_b ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd vss bias

* detector and pump
xpfd ref fb_div force_b ib_pfd up upb dn dnb vdd vss pfd
xpump up upb dn dnb trim0_b trim1_b trim2_b trim3_b trim4_b trim_mode_b pump_en_b ib_pump vmid vctrl tcap
+ vdd vss pump

* loop filter and window comparator
xfilter vctrl preset_b vmid vdd vss filter
xcomparator vctrl tcap vmid vlow vhigh tap0_b tap1_b cmp_clk_b ib_cmp cmp_raw vdd vss comparator

* estimated wire loads between blocks
xw_up up vss cparasitic c=3f
xw_upb upb vss cparasitic c=3f
xw_dn dn vss cparasitic c=3f
xw_dnb dnb vss cparasitic c=3f
xw_fb fb_div vss cparasitic c=8f
xw_ref ref vss cparasitic c=5f
xw_tcap tcap vss cparasitic c=3f
xw_vmid vmid vss cparasitic c=20f
xw_vlow vlow vss cparasitic c=8f
xw_vhigh vhigh vss cparasitic c=8f
xw_ib_pfd ib_pfd vss cparasitic c=8f
xw_ib_pump ib_pump vss cparasitic c=8f
xw_ib_vco ib_vco vss cparasitic c=10f
xw_ib_div ib_div vss cparasitic c=10f
xw_ib_cmp ib_cmp vss cparasitic c=8f
xw_ib_buf ib_buf vss cparasitic c=10f
xw_cmp cmp_raw vss cparasitic c=3f
.ends oro_spread_core_loop


* Oscillator with its coil and the two blocks on the tank. It is a subcircuit of its own so that the
* loop bench can run exactly this part, with the same tank wiring, to find its starting band and control.
.subckt oro_spread_core_tank vctrl band0 band1 band2 band3 vbvar en p0 p1 p2 p3 sync out_en
+ ib_vco ib_div ib_buf clk_out fb vdd vss
xvco tankp tankn vctrl band0 band1 band2 band3 vbvar en ib_vco vdd vss vco
xcoil tankp tankn vdd coil
xdivider tankp tankn p0 p1 p2 p3 sync ib_div fb vdd vss divider
xoutbuf tankp tankn out_en ib_buf clk_out vdd vss outbuf

* tank routes to the divider and the output buffer, estimated
xw_tankp tankp vss cparasitic c=8f
xw_tankn tankn vss cparasitic c=8f
* control route from the filter, estimated
xw_vctrl vctrl vss cparasitic c=10f
.ends oro_spread_core_tank
