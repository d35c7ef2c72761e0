* pump: current-steering charge pump, 30 uA up and down, trimmable up source
.subckt pump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim_mode en iref vmid out tcap vdd vss

* control inverters
xinv_en en enb vdd vss pump_inv
xinv_tm trim_mode tmb vdd vss pump_inv
xinv_t0 trim0 t0b vdd vss pump_inv
xinv_t1 trim1 t1b vdd vss pump_inv
xinv_t2 trim2 t2b vdd vss pump_inv
xinv_t3 trim3 t3b vdd vss pump_inv
xinv_t4 trim4 t4b vdd vss pump_inv

* nmos reference, a wide-swing cascode so that every mirror sees the same drain voltage
xmn_ref nr1 iref vss vss sg13_lv_nmos w=8u l=2u ng=2         $ 10 uA diode
xmn_refc iref vcn nr1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xmn_park iref enb vss vss sg13_lv_nmos w=1u l=0.13u          $ en=0 takes every mirror off

* cascode gate biases
* Both come from plain mirrors of iref, so they start by themselves while the cascoded
* references are still off.
xmn_pb pb iref vss vss sg13_lv_nmos w=4u l=2u                $ 5 uA
xmp_pb pb pb vdd vdd sg13_lv_pmos w=11u l=1u ng=11
xmp_pb_park pb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_vcn vcn pb vdd vdd sg13_lv_pmos w=11u l=1u ng=11         $ 5 uA
xmn_vcn vcn vcn vss vss sg13_lv_nmos w=1u l=1.6u             $ about 0.16 V across the source devices, clear of their knee
xmn_vcp vcp iref vss vss sg13_lv_nmos w=4u l=2u              $ 5 uA
xmp_vcp vcp vcp vdd vdd sg13_lv_pmos w=3u l=1u               $ 0.12 to 0.15 V across the up sources, the rest for the cascode at the top

* pmos reference, 24 units of 0.417 uA
* The up source at code 16 is 66 units, 8 % under the down source at DC. With equal sources the
* steering switches leave about 0.9 fC of up charge a cycle at zero error, so the balance now falls
* near code 16 and the trim keeps its range on both sides.
xmn_pref np1 iref vss vss sg13_lv_nmos w=8u l=2u ng=2
xmn_prefc pref vcn np1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xmp_pref pr1 pref vdd vdd sg13_lv_pmos w=24u l=1u ng=24
xmp_prefc pref vcp pr1 vdd sg13_lv_pmos w=22u l=0.5u ng=4
xmp_park pref en vdd vdd sg13_lv_pmos w=1u l=0.13u

* down source, three times the reference
xmn_dn nsrc iref vss vss sg13_lv_nmos w=24u l=2u ng=6
xmn_dnc nd vcn nsrc vss sg13_lv_nmos w=24u l=0.5u ng=6

* up source, 50 units plus the binary trim units
* Code 16 gives 66 units, about 28 uA. Codes 0 and 31 give -24 % and +23 %, 1.5 % a step.
xmp_up psum pref vdd vdd sg13_lv_pmos w=50u l=1u ng=50
xmp_t0 pt0 pref vdd vdd sg13_lv_pmos w=1u l=1u
xmp_t1 pt1 pref vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xmp_t2 pt2 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=4
xmp_t3 pt3 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=8
xmp_t4 pt4 pref vdd vdd sg13_lv_pmos w=16u l=1u ng=16
xmp_s0 psum t0b pt0 vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_s1 psum t1b pt1 vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_s2 psum t2b pt2 vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_s3 psum t3b pt3 vdd sg13_lv_pmos w=1u l=0.13u
xmp_s4 psum t4b pt4 vdd sg13_lv_pmos w=2u l=0.13u
xmp_upc pu vcp psum vdd sg13_lv_pmos w=66u l=0.5u ng=12

* steering: each source goes to po or to the dump node, never off
xmp_up_out po upb pu vdd sg13_lv_pmos w=4u l=0.13u
xmp_up_dump dump up pu vdd sg13_lv_pmos w=4u l=0.13u
xmn_dn_out po dn nd vss sg13_lv_nmos w=2u l=0.13u
xmn_dn_dump dump dnb nd vss sg13_lv_nmos w=2u l=0.13u

* idle balance
* Five units make up the 2.2 uA by which the down source outweighs the up source at code 16, so
* the follower does not carry it and dump stays on po while both sources are steered to it.
xmp_keep pk pref vdd vdd sg13_lv_pmos w=5u l=1u ng=5      $ 2.1 uA
xmp_keepc dump vcp pk vdd sg13_lv_pmos w=5u l=0.5u     $ the up cascode's density, so it stays out of triode at the top

* dump follower
* Two unity-gain halves in parallel cover the output window, the NMOS pair at its top and
* the PMOS pair at its bottom. dump follows po, so the steered node keeps its voltage at
* every switching and shares no charge. Each half's mirror diode sits about as far from its rail
* as dump does at that half's end of the window, which keeps the two halves' offsets from
* growing apart towards the ends.
xmn_ftail ntail iref vss vss sg13_lv_nmos w=24u l=2u ng=6    $ 30 uA, enough to carry one source alone
xmn_fin1 na1 po ntail vss sg13_lv_nmos w=16u l=3u ng=4    $ long, for gain
xmn_fin2 dump dump ntail vss sg13_lv_nmos w=16u l=3u ng=4
xmp_fld1 na1 na1 vdd vdd sg13_lv_pmos w=96u l=2u ng=24   $ wide, so its diode drop is near the output's at the top
xmp_fld2 dump na1 vdd vdd sg13_lv_pmos w=96u l=2u ng=24
xmp_ftail ptail pref vdd vdd sg13_lv_pmos w=72u l=1u ng=72   $ 30 uA
xmp_fin1 pa1 po ptail vdd sg13_lv_pmos w=32u l=3u ng=8
xmp_fin2 dump dump ptail vdd sg13_lv_pmos w=32u l=3u ng=8
xmn_fld1 pa1 pa1 vss vss sg13_lv_nmos w=48u l=2u ng=12   $ wide, so its diode drop is near the output's at the bottom
xmn_fld2 dump pa1 vss vss sg13_lv_nmos w=48u l=2u ng=12
xc_dump dump vss cap_cmim w=26u l=26u                        $ 1 pF, dominant pole and reservoir

* output select
* Outside trim tcap is held at out, so every integration starts from vctrl.
xpass_out po out tmb trim_mode vdd vss pump_pass wn=4u wp=8u
xpass_tcap po tcap trim_mode tmb vdd vss pump_pass wn=4u wp=8u
xpass_hold tcap out tmb trim_mode vdd vss pump_pass wn=1u wp=2u
xc_tcap tcap vss cap_cmim w=18.25u l=18.25u                  $ 0.5 pF trim capacitor

* estimated wire loads
xw_po po vss cparasitic c=5f
xw_dump dump vss cparasitic c=5f
xw_pu pu vss cparasitic c=3f
xw_nd nd vss cparasitic c=3f
xw_iref iref vss cparasitic c=3f
.ends pump

.subckt pump_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pump_inv

.subckt pump_pass a b on onb vdd vss wn=2u wp=4u
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u
xmp a onb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends pump_pass
