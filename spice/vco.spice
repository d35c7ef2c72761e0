* vco: NMOS cross-coupled LC oscillator, staggered MOS varactor slices, 4-bit capacitor bank
.subckt vco tankp tankn vctrl band0 band1 band2 band3 vbvar en ibias vdd vss

* cross-coupled pair
* 160 um keeps the small-signal loop gain near 1.4 in the lowest band at ss, 125 C and coil Q 10
xm1 tankp tankn tail vss sg13_lv_nmos w=160u l=0.13u ng=80
xm2 tankn tankp tail vss sg13_lv_nmos w=160u l=0.13u ng=80

* tail, 280 times the 10 uA diode
* 2.9 mA at rest at tt. Oscillating it draws 3.1 mA (3.4 mA at fast), since the tail gate and drain ride up.
xmdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u
xmtail tail tailgate vss vss sg13_lv_nmos w=280u l=0.5u ng=280

* tail gate filter and enable
* 20 kOhm against 1 pF plus the tail's own gate: corner near 3 MHz, settles in about 0.2 us
xmenable ibias en filterin vss sg13_lv_nmos w=2u l=0.13u
xrfilter filterin tailgate vss rppd w=0.5u l=38u
xcfilter tailgate vss cap_cmim w=26u l=26u
xmdisable tailgate enb vss vss sg13_lv_nmos w=1u l=0.13u
xinvert enb en vdd vss vco_inverter

* fixed tank capacitance, two plates turned opposite ways for symmetry
xcfix1 tankp tankn cap_cmim w=20.8u l=20.8u
xcfix2 tankn tankp cap_cmim w=20.8u l=20.8u

* varactor gate bias ladder, twelve 5 kOhm units from vdd to vss (20 uA)
* The middle is tied to vbvar, so the ladder draws no current from vmid when both sit at vdd/2.
* While the tank swings, the varactors' gate current lifts the taps above the ladder's division.
* 5 kOhm units keep that lift small and quick: in an open run of the whole core at tt, from the
* loop bench's start, the taps rose 0.26 mV from 150 to 420 ns.
xl1 vdd tap11 vss rppd w=1u l=19.25u
xl2 tap11 tap10 vss rppd w=1u l=19.25u
xl3 tap10 tap9 vss rppd w=1u l=19.25u
xl4 tap9 tap8 vss rppd w=1u l=19.25u
xl5 tap8 tap7 vss rppd w=1u l=19.25u
xl6 tap7 vbvar vss rppd w=1u l=19.25u
xl7 vbvar tap5 vss rppd w=1u l=19.25u
xl8 tap5 tap4 vss rppd w=1u l=19.25u
xl9 tap4 tap3 vss rppd w=1u l=19.25u
xl10 tap3 tap2 vss rppd w=1u l=19.25u
xl11 tap2 tap1 vss rppd w=1u l=19.25u
xl12 tap1 vss vss rppd w=1u l=19.25u
xctap8 tap8 vss cap_cmim w=18u l=18u
xctap9 tap9 vss cap_cmim w=18u l=18u
xctap11 tap11 vss cap_cmim w=18u l=18u

* varactor slices at 8/12, 9/12, 11/12 and 12/12 of vdd
* Each slice's gain peaks about 0.4 V below its gate bias, and this weighting (2, 1, 1, 2)
* keeps the sum within a few percent over vmid +- 0.15 V. The top bias cannot go above vdd,
* so the two outer positions carry two slices each.
xslice1 tankp tankn vctrl tap8 vss vco_slice
xslice2 tankp tankn vctrl tap8 vss vco_slice
xslice3 tankp tankn vctrl tap9 vss vco_slice
xslice4 tankp tankn vctrl tap11 vss vco_slice
xslice5 tankp tankn vctrl vdd vss vco_slice
xslice6 tankp tankn vctrl vdd vss vco_slice

* band bank, band0 the LSB; a set bit adds capacitance, so a higher code is a lower frequency
xbit0 sw0p sw0n band0 vdd vss vco_switch width=20u fingers=10
xbit1 sw1p sw1n band1 vdd vss vco_switch width=40u fingers=20
xbit2 sw2p sw2n band2 vdd vss vco_switch width=80u fingers=40
xbit3 sw3p sw3n band3 vdd vss vco_switch width=160u fingers=80
xunit0 tankp tankn sw0p sw0n vco_unit
xunit1a tankp tankn sw1p sw1n vco_unit
xunit1b tankp tankn sw1p sw1n vco_unit
xunit2a tankp tankn sw2p sw2n vco_unit
xunit2b tankp tankn sw2p sw2n vco_unit
xunit2c tankp tankn sw2p sw2n vco_unit
xunit2d tankp tankn sw2p sw2n vco_unit
xunit3a tankp tankn sw3p sw3n vco_unit
xunit3b tankp tankn sw3p sw3n vco_unit
xunit3c tankp tankn sw3p sw3n vco_unit
xunit3d tankp tankn sw3p sw3n vco_unit
xunit3e tankp tankn sw3p sw3n vco_unit
xunit3f tankp tankn sw3p sw3n vco_unit
xunit3g tankp tankn sw3p sw3n vco_unit
xunit3h tankp tankn sw3p sw3n vco_unit

* wire loads, estimated
xwtankp tankp vss cparasitic c=30f
xwtankn tankn vss cparasitic c=30f
xwtail tail vss cparasitic c=20f
xwvctrl vctrl vss cparasitic c=10f
* isolated p-well of the varactors to its n-well ring and buried layer, estimated
xwwell vctrl vss cparasitic c=150f
.ends vco

* One varactor slice, both tank sides. The NMOS sits in an isolated p-well, so source, drain and
* bulk all go to vctrl and its threshold does not move with the control voltage.
.subckt vco_slice tankp tankn vctrl bias vss
* coupling about four times the varactor's largest capacitance
xcp tankp gatep cap_cmim w=20.5u l=20.5u
xcn tankn gaten cap_cmim w=20.5u l=20.5u
* 40 kOhm loads the tank far less than the coil does
xrp gatep bias vss rppd w=0.5u l=77u
xrn gaten bias vss rppd w=0.5u l=77u
* L=0.25 um: tuning ratio near 3 at a Q of 25 to 30
xvp vctrl gatep vctrl vctrl sg13_lv_nmos w=44u l=0.25u ng=22 rfmode=1
xvn vctrl gaten vctrl vctrl sg13_lv_nmos w=44u l=0.25u ng=22 rfmode=1
.ends vco_slice

* One bank unit, 86 fF from each tank side to its switch
.subckt vco_unit tankp tankn switchp switchn
xcp tankp switchp cap_cmim w=7.52u l=7.52u
xcn tankn switchn cap_cmim w=7.52u l=7.52u
.ends vco_unit

* Bank switch across the two plates of one bit, 20 um for each unit
* Off, both plates are pulled to vdd so the junctions are reverse biased. On, they sit at 0 V
* and the switch, 33 Ohm for each unit, keeps the unit's Q near 40.
.subckt vco_switch switchp switchn band vdd vss width=20u fingers=10
xinvert bandb band vdd vss vco_inverter
xsw switchp band switchn vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
xrp switchp bandb vss rppd w=0.5u l=38u
xrn switchn bandb vss rppd w=0.5u l=38u
xwp switchp vss cparasitic c=2f
xwn switchn vss cparasitic c=2f
.ends vco_switch

.subckt vco_inverter out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends vco_inverter
