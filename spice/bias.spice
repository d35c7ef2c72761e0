* bias: beta-multiplier and V/R reference currents, the vmid ladder and the window taps
.subckt bias en ib_pfd ib_pump ib_vco ib_div ib_cmp ib_buf vmid vlow vhigh vdd vss

* enable inverter
xmp_enb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u                 $ drives gates only
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, 10 uA a branch
xmn_ref nb nb vss vss sg13_lv_nmos w=2u l=2u          $ long channel, matched to xmn_deg
xmn_deg pb nb rs vss sg13_lv_nmos w=8u l=2u ng=4      $ four units of xmn_ref, loop gain about 0.5
xr_deg rs vss vss rppd w=2u l=97u                     $ sets 10 uA at tt
xmp_diode pb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2  $ low overdrive, leaves 0.3 V at the outputs
xmp_mirror nb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ PMOS unit, also every output
xc_pb pb vdd cap_cmim w=12u l=12u                     $ holds pb to vdd against supply steps
xc_nb nb vss cap_cmim w=12u l=12u                     $ holds nb against coupling from the tail

* start-up
* su is pulled high while nb is still at ground, and the kick device then drags pb down
* until the reference branch carries current. The weak pull-up costs about 1 uA.
xmp_su_pull su enb vdd vdd sg13_lv_pmos w=0.5u l=20u  $ weak, so xmn_su_sense wins easily
xmn_su_sense su nb vss vss sg13_lv_nmos w=2u l=1u     $ su under 15 mV once running
xmn_su_off su enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_su_kick pb su vss vss sg13_lv_nmos w=1u l=0.5u    $ starts the core by 0.6 V of supply

* power-down
xmp_off_pb pb en vdd vdd sg13_lv_pmos w=1u l=0.13u    $ off in operation, so minimum size
xmn_off_nb nb enb vss vss sg13_lv_nmos w=1u l=0.13u
xmp_off_pg pg en vdd vdd sg13_lv_pmos w=1u l=0.13u

* beta-multiplier outputs, one unit each
xmp_vco ib_vco pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xmp_cmp ib_cmp pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xmp_buf ib_buf pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2

* V/R amplifier
* x goes to the gate on the diode side, so it is the non-inverting input.
xmn_tail tail nb vss vss sg13_lv_nmos w=0.5u l=2u      $ about 2.5 uA
xmn_inp oa x tail vss sg13_lv_nmos w=4u l=2u           $ large area for a low offset
xmn_inn pg vref tail vss sg13_lv_nmos w=4u l=2u
xmp_load oa oa vdd vdd sg13_lv_pmos w=1.2u l=2u        $ near the current density of xmp_vr, small systematic offset
xmp_out pg oa vdd vdd sg13_lv_pmos w=1.2u l=2u
xc_pg pg vdd cap_cmim w=30u l=30u                      $ dominant pole of the V/R loop

* V/R converter, 0.575 vdd across 69 kOhm
xmp_vr x pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2       $ PMOS unit
xr_vr0 x vr1 vss rppd w=2u l=53.12u                    $ ten units of the filter's R1 segment
xr_vr1 vr1 vr2 vss rppd w=2u l=53.12u
xr_vr2 vr2 vr3 vss rppd w=2u l=53.12u
xr_vr3 vr3 vr4 vss rppd w=2u l=53.12u
xr_vr4 vr4 vr5 vss rppd w=2u l=53.12u
xr_vr5 vr5 vr6 vss rppd w=2u l=53.12u
xr_vr6 vr6 vr7 vss rppd w=2u l=53.12u
xr_vr7 vr7 vr8 vss rppd w=2u l=53.12u
xr_vr8 vr8 vr9 vss rppd w=2u l=53.12u
xr_vr9 vr9 vss vss rppd w=2u l=53.12u

* V/R outputs
xmp_pump ib_pump pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xmp_pfd ib_pfd pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2

* divider output, half a unit from each reference
* The beta multiplier's current falls by half from slow and hot to slow and cold, and the V/R
* current is nearly flat, so the sum keeps the divider's CML swing at -40 C and its speed at 125 C.
xmp_div_beta ib_div pb vdd vdd sg13_lv_pmos w=6u l=2u
xmp_div_vr ib_div pg vdd vdd sg13_lv_pmos w=6u l=2u

* ladder, 40 units of 400 Ohm, taps at 20 (vmid) and 23 (vref)
* The ladder is kept at 16 kOhm, rather than a few hundred, because vmid also charges the
* 58 pF of the filter during a preset, and its 4 kOhm source resistance sets that settling.
xmp_ladder top enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8   $ about 50 Ohm
xmn_ladder bottom vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ always on, the same drop as xmp_ladder
xr_l39 top t39 vss rppd w=2u l=2.82u
xr_l38 t39 t38 vss rppd w=2u l=2.82u
xr_l37 t38 t37 vss rppd w=2u l=2.82u
xr_l36 t37 t36 vss rppd w=2u l=2.82u
xr_l35 t36 t35 vss rppd w=2u l=2.82u
xr_l34 t35 t34 vss rppd w=2u l=2.82u
xr_l33 t34 t33 vss rppd w=2u l=2.82u
xr_l32 t33 t32 vss rppd w=2u l=2.82u
xr_l31 t32 t31 vss rppd w=2u l=2.82u
xr_l30 t31 t30 vss rppd w=2u l=2.82u
xr_l29 t30 t29 vss rppd w=2u l=2.82u
xr_l28 t29 t28 vss rppd w=2u l=2.82u
xr_l27 t28 t27 vss rppd w=2u l=2.82u
xr_l26 t27 t26 vss rppd w=2u l=2.82u
xr_l25 t26 t25 vss rppd w=2u l=2.82u
xr_l24 t25 t24 vss rppd w=2u l=2.82u
xr_l23 t24 vref vss rppd w=2u l=2.82u
xr_l22 vref t22 vss rppd w=2u l=2.82u
xr_l21 t22 t21 vss rppd w=2u l=2.82u
xr_l20 t21 vmid vss rppd w=2u l=2.82u
xr_l19 vmid t19 vss rppd w=2u l=2.82u
xr_l18 t19 t18 vss rppd w=2u l=2.82u
xr_l17 t18 t17 vss rppd w=2u l=2.82u
xr_l16 t17 t16 vss rppd w=2u l=2.82u
xr_l15 t16 t15 vss rppd w=2u l=2.82u
xr_l14 t15 t14 vss rppd w=2u l=2.82u
xr_l13 t14 t13 vss rppd w=2u l=2.82u
xr_l12 t13 t12 vss rppd w=2u l=2.82u
xr_l11 t12 t11 vss rppd w=2u l=2.82u
xr_l10 t11 t10 vss rppd w=2u l=2.82u
xr_l09 t10 t9 vss rppd w=2u l=2.82u
xr_l08 t9 t8 vss rppd w=2u l=2.82u
xr_l07 t8 t7 vss rppd w=2u l=2.82u
xr_l06 t7 t6 vss rppd w=2u l=2.82u
xr_l05 t6 t5 vss rppd w=2u l=2.82u
xr_l04 t5 t4 vss rppd w=2u l=2.82u
xr_l03 t4 t3 vss rppd w=2u l=2.82u
xr_l02 t3 t2 vss rppd w=2u l=2.82u
xr_l01 t2 t1 vss rppd w=2u l=2.82u
xr_l00 t1 bottom vss rppd w=2u l=2.82u

* tap decoupling
xc_vmid_hi vmid vdd cap_cmim w=25u l=25u               $ 1 pF to each rail, so vmid follows vdd/2
xc_vmid_lo vmid vss cap_cmim w=25u l=25u

* window taps, 0.39 V from each rail
* A current of about 5 uA, the sum of Vbe over 248 kOhm and Delta Vbe over 32 kOhm, is nearly
* free of temperature and supply. It flows in an rppd resistor to vss for vlow and from vdd for
* vhigh, so each tap sits a fixed voltage inside its window edge whatever the supply.
xmp_tap_a ta pt vdd vdd sg13_lv_pmos w=12u l=4u ng=2       $ long, so vdd moves the taps by about 2 mV
xmp_tap_b tb pt vdd vdd sg13_lv_pmos w=12u l=4u ng=2
xmp_tap_low vlow pt vdd vdd sg13_lv_pmos w=48u l=4u ng=8     $ four units, so each tap is about 17.5 kOhm
xmp_tap_sink tn pt vdd vdd sg13_lv_pmos w=12u l=4u ng=2
xq_tap_a vss vss ta pnpMPA                                   $ one unit
xq_tap_b1 vss vss tc pnpMPA                                  $ eight units, Delta Vbe of 54 mV
xq_tap_b2 vss vss tc pnpMPA
xq_tap_b3 vss vss tc pnpMPA
xq_tap_b4 vss vss tc pnpMPA
xq_tap_b5 vss vss tc pnpMPA
xq_tap_b6 vss vss tc pnpMPA
xq_tap_b7 vss vss tc pnpMPA
xq_tap_b8 vss vss tc pnpMPA
xr_tap_ptat tb tc vss rppd w=1u l=124u                       $ sets the slope against temperature
xr_tap_ctat_a ta vss vss rppd w=1u l=965u                    $ about 248 kOhm, Vbe into current
xr_tap_ctat_b tb vss vss rppd w=1u l=965u
xr_tap_low vlow vss vss rppd w=1u l=78.25u                   $ 0.39 V at tt
xmn_tap_diode tn tn vss vss sg13_lv_nmos w=4u l=8u           $ long, so the sink holds its current as vdd moves
xmn_tap_sink vhigh tn vss vss sg13_lv_nmos w=16u l=8u ng=4   $ four units
xr_tap_high vdd vhigh vss rppd w=1u l=74.2u                  $ shorter than xr_tap_low, for the sink's higher drain
xc_vlow vlow vss cap_cmim w=18u l=18u                        $ 0.5 pF against comparator kickback
xc_vhigh vhigh vdd cap_cmim w=18u l=18u                      $ to vdd, which vhigh follows

* tap amplifier, forces ta and tb equal
* tb goes to the gate on the diode side, so it is the non-inverting input.
xmn_tap_tail tt nb vss vss sg13_lv_nmos w=0.5u l=2u          $ about 2.5 uA
xmn_tap_inp oat tb tt vss sg13_lv_nmos w=4u l=2u
xmn_tap_inn pt ta tt vss sg13_lv_nmos w=4u l=2u
xmp_tap_load oat oat vdd vdd sg13_lv_pmos w=1.2u l=2u
xmp_tap_out pt oat vdd vdd sg13_lv_pmos w=1.2u l=2u
xc_pt pt vdd cap_cmim w=20u l=20u                            $ dominant pole of the tap loop

* tap start-up and power-down
* tsu is pulled high while ta is still at ground, and the kick device then drags pt down until
* the diodes carry current.
xmp_tap_su_pull tsu enb vdd vdd sg13_lv_pmos w=0.5u l=20u
xmn_tap_su_sense tsu ta vss vss sg13_lv_nmos w=2u l=1u
xmn_tap_su_off tsu enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_tap_su_kick pt tsu vss vss sg13_lv_nmos w=1u l=0.5u
xmp_tap_off pt en vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
xw_pb pb vss cparasitic c=15f
xw_nb nb vss cparasitic c=5f
xw_pg pg vss cparasitic c=10f
xw_x x vss cparasitic c=5f
xw_vref vref vss cparasitic c=3f
xw_pt pt vss cparasitic c=5f
xw_ta ta vss cparasitic c=3f
xw_tb tb vss cparasitic c=3f
.ends bias
