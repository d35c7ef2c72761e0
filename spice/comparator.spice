* comparator: three first stages held on their inputs, a mux after their second stages, StrongARM latch, NOR hold latch
.subckt comparator vctrl tcap vmid vlow vhigh tap0 tap1 clk ibias out vdd vss

* tap decode
* 00 reads tcap against vctrl, 01 vctrl against vlow, 10 and 11 vctrl against vhigh.
xinv_t0b tap0 t0b vdd vss comparator_inv
xnor_trim tap1 tap0 a_trim vdd vss comparator_nor2
xnor_low tap1 t0b a_low vdd vss comparator_nor2

* mux gate drivers
* Long channels give the mux gates edges of a few ns, so the charge the mux switches drains
* through the second-stage loads instead of kicking their common mode back towards vctrl.
xslow_trim_n a_trim n_trim vdd vss comparator_inv wn=0.5u wp=1u l=4u
xslow_trim_s n_trim s_trim vdd vss comparator_inv wn=0.5u wp=1u l=4u
xslow_low_n a_low n_low vdd vss comparator_inv wn=0.5u wp=1u l=4u
xslow_low_s n_low s_low vdd vss comparator_inv wn=0.5u wp=1u l=4u
xslow_high_n tap1 n_high vdd vss comparator_inv wn=0.5u wp=1u l=4u
xslow_high_s n_high s_high vdd vss comparator_inv wn=0.5u wp=1u l=4u

* bias
xmn_bias ibias ibias vss vss sg13_lv_nmos w=16u l=1u ng=2      $ wide, for low tail saturation voltages
xmn_pbias pbias ibias vss vss sg13_lv_nmos w=16u l=1u ng=2     $ 10 uA into the PMOS diode
xmp_pbias pbias pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* low stage, PMOS pair on vctrl and vlow, folded onto loads to vdd
* A PMOS pair keeps its tail saturated at 0.39 V inputs, where an NMOS pair starves its tail at
* ss and -40 C. The fold brings its output up to the common mode of the other stages.
xmp_low_tail low_s pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=4  $ 10 uA
xmp_low_c low_dc vctrl low_s vdd sg13_lv_pmos w=48u l=1.5u ng=8   $ 72 um2 for a 0.65 mV pair offset
xmp_low_r low_dr vlow low_s vdd sg13_lv_pmos w=48u l=1.5u ng=8
xmn_low_dc low_dc low_dc vss vss sg13_lv_nmos w=3u l=6u        $ long, so the fold adds little offset, small for speed
xmn_low_dr low_dr low_dr vss vss sg13_lv_nmos w=3u l=6u
xmn_low_mc low1p low_dc vss vss sg13_lv_nmos w=3u l=6u
xmn_low_mr low1n low_dr vss vss sg13_lv_nmos w=3u l=6u
xr_low_p vdd low1p vss rppd w=1u l=155u                        $ about 35 kOhm, 0.35 V drop at full current
xr_low_n vdd low1n vss rppd w=1u l=155u
xgain_low low1p low1n low2p low2n ibias vdd vss comparator_gain

* high stage, NMOS pair on vctrl and vhigh
xmn_high_tail high_s ibias vss vss sg13_lv_nmos w=16u l=1u ng=2   $ 10 uA
xmn_high_c high1n vctrl high_s vss sg13_lv_nmos w=48u l=1.5u ng=8
xmn_high_r high1p vhigh high_s vss sg13_lv_nmos w=48u l=1.5u ng=8
xr_high_p vdd high1p vss rppd w=1u l=155u                      $ the vhigh device stays saturated at full current
xr_high_n vdd high1n vss rppd w=1u l=155u
xgain_high high1p high1n high2p high2n ibias vdd vss comparator_gain

* trim stage, NMOS and PMOS pairs on tcap and vctrl, summed on one pair of loads
* The trim runs at the lock point, anywhere in the window, so the stage takes both pair types.
xmn_trim_tail trim_ns ibias vss vss sg13_lv_nmos w=16u l=1u ng=2
xmn_trim_c trim1p vctrl trim_ns vss sg13_lv_nmos w=48u l=1.5u ng=8
xmn_trim_t trim1n tcap trim_ns vss sg13_lv_nmos w=48u l=1.5u ng=8
xmp_trim_tail trim_ps pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xmp_trim_c trim_dc vctrl trim_ps vdd sg13_lv_pmos w=48u l=1.5u ng=8
xmp_trim_t trim_dt tcap trim_ps vdd sg13_lv_pmos w=48u l=1.5u ng=8
xmn_trim_dc trim_dc trim_dc vss vss sg13_lv_nmos w=3u l=6u
xmn_trim_dt trim_dt trim_dt vss vss sg13_lv_nmos w=3u l=6u
xmn_trim_mc trim1n trim_dc vss vss sg13_lv_nmos w=3u l=6u
xmn_trim_mt trim1p trim_dt vss vss sg13_lv_nmos w=3u l=6u
xr_trim_p vdd trim1p vss rppd w=1u l=78u                       $ about 17.5 kOhm, both pairs' currents
xr_trim_n vdd trim1n vss rppd w=1u l=78u
xgain_trim trim1p trim1n trim2p trim2n ibias vdd vss comparator_gain

xw_low1p low1p vss cparasitic c=3f
xw_low1n low1n vss cparasitic c=3f
xw_high1p high1p vss cparasitic c=3f
xw_high1n high1n vss cparasitic c=3f
xw_trim1p trim1p vss cparasitic c=3f
xw_trim1n trim1n vss cparasitic c=3f

* latch input mux
* The mux sits after the second stages, so a tap change moves only their outputs and reaches
* no first stage and no input.
xtg_trim_p trim2p gp s_trim n_trim vdd vss comparator_tg
xtg_trim_n trim2n gn s_trim n_trim vdd vss comparator_tg
xtg_low_p low2p gp s_low n_low vdd vss comparator_tg
xtg_low_n low2n gn s_low n_low vdd vss comparator_tg
xtg_high_p high2p gp s_high n_high vdd vss comparator_tg
xtg_high_n high2n gn s_high n_high vdd vss comparator_tg
xw_gp gp vss cparasitic c=2f
xw_gn gn vss cparasitic c=2f

* clock buffer
xinv_clkb clk clkb vdd vss comparator_inv
xinv_clki clkb clki vdd vss comparator_inv wn=2u wp=4u       $ drives the latch tail and four resets

* StrongARM latch, evaluates while clk is high
* gp rises with the selected input, so la falls when that input is above its reference.
xmn_sa_tail st clki vss vss sg13_lv_nmos w=4u l=0.13u
xmn_sa_inp da gp st vss sg13_lv_nmos w=4u l=0.2u             $ its offset divided by both gains
xmn_sa_inn db gn st vss sg13_lv_nmos w=4u l=0.2u
xmn_sa_la la lb da vss sg13_lv_nmos w=1u l=0.13u
xmn_sa_lb lb la db vss sg13_lv_nmos w=1u l=0.13u
xmp_sa_la la lb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_sa_lb lb la vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_rs_la la clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_rs_lb lb clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_rs_da da clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_rs_db db clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* hold latch and output
* Inverters isolate la and lb from the latch, whose input load depends on its state and would
* otherwise favour the last decision.
xinv_la la lan vdd vss comparator_inv
xinv_lb lb lbn vdd vss comparator_inv
xnor_q lbn qb q vdd vss comparator_nor2
xnor_qb lan q qb vdd vss comparator_nor2
xinv_q q qn vdd vss comparator_inv
xinv_qb qb qbn vdd vss comparator_inv                        $ dummy, loads qb like q
xinv_out qn out vdd vss comparator_inv wn=1u wp=2u

.ends comparator


* second stage, 10 uA, o2p rises with i1p
* It keeps the latch's kick and the mux's charge on its own outputs, away from the first stage.
.subckt comparator_gain i1p i1n o2p o2n ibias vdd vss
xmn_tail tail ibias vss vss sg13_lv_nmos w=16u l=1u ng=2     $ 10 uA
xmn_inp o2n i1p tail vss sg13_lv_nmos w=8u l=1u ng=2         $ 8 um2, its offset divided by the first gain
xmn_inn o2p i1n tail vss sg13_lv_nmos w=8u l=1u ng=2
xr_load_p vdd o2p vss rppd w=1u l=310u                       $ about 70 kOhm, 0.35 V drop at balance
xr_load_n vdd o2n vss rppd w=1u l=310u
xw_o2p o2p vss cparasitic c=3f
xw_o2n o2n vss cparasitic c=3f
.ends comparator_gain


.subckt comparator_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends comparator_inv


.subckt comparator_nor2 a b y vdd vss
xmn_a y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_b y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_a y a m vdd sg13_lv_pmos w=2u l=0.13u
xmp_b m b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator_nor2


* small, since each drives only a latch input gate, and equal, so the charges the two devices
* switch cancel
.subckt comparator_tg a y on onb vdd vss
xmn a on y vss sg13_lv_nmos w=1u l=0.13u
xmp a onb y vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator_tg
