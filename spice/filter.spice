* filter: second-order passive loop filter with a preset to vmid
.subckt filter vctrl preset vmid vdd vss

* R1, 20.7 kOhm in three 6.9 kOhm units
* The V/R converter of the bias uses ten of the same unit, so Icp R1 follows only vdd.
xr1_0 vctrl r1a vss rppd w=2u l=53.12u                $ unit shared with the V/R resistor
xr1_1 r1a r1b vss rppd w=2u l=53.12u
xr1_2 r1b c1top vss rppd w=2u l=53.12u

* C1, 56 pF
xc1_0 c1top vss cap_cmim w=73u l=73u                  $ 8.0 pF, near the largest device
xc1_1 c1top vss cap_cmim w=73u l=73u
xc1_2 c1top vss cap_cmim w=73u l=73u
xc1_3 c1top vss cap_cmim w=73u l=73u
xc1_4 c1top vss cap_cmim w=73u l=73u
xc1_5 c1top vss cap_cmim w=73u l=73u
xc1_6 c1top vss cap_cmim w=73u l=73u

* C2, 2.0 pF drawn
xc2 vctrl vss cap_cmim w=36.5u l=36.5u

* preset inverter
xmp_presetb presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u       $ drives one 4 um gate
xmn_presetb presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u

* preset switch on the C1 plate
* Switching C1 directly avoids its 1.16 us time constant through R1. vctrl follows
* through R1 and C2 with 50 ns. The PMOS is kept small because its n-well junction
* leaks about 75 pA per um of width into C1 at 125 C.
xmn_preset c1top preset vmid vss sg13_lv_nmos w=180u l=0.13u ng=36 $ barely on at vmid at ss, 1.14 V, -40 C, so wide
xmp_preset c1top presetb vmid vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ shared drain halves its junction

* estimated wire loads
xw_c1top c1top vss cparasitic c=20f
xw_presetb presetb vss cparasitic c=2f
.ends filter
