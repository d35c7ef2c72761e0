* comparator: input mux, resistively loaded preamplifier, StrongARM latch and NOR hold latch
.subckt comparator vctrl tcap vmid vlow vhigh tap0 tap1 clk ibias out vdd vss

* tap decode
xinv_t0b tap0 t0b vdd vss comparator_inv
xinv_t1b tap1 t1b vdd vss comparator_inv
xinv_t0 t0b t0 vdd vss comparator_inv
xinv_t1 t1b t1 vdd vss comparator_inv
xnand_00 t1b t0b n00 vdd vss comparator_nand2
xnand_01 t1b t0 n01 vdd vss comparator_nand2
xnand_10 t1 t0b n10 vdd vss comparator_nand2
xnand_11 t1 t0 n11 vdd vss comparator_nand2
xinv_00 n00 s00 vdd vss comparator_inv
xinv_01 n01 s01 vdd vss comparator_inv
xinv_10 n10 s10 vdd vss comparator_inv
xinv_11 n11 s11 vdd vss comparator_inv

* input muxes
* Both sides carry four identical gates with one on, so the pair sees the same switch
* resistance, capacitance and charge injection on either gate.
xtg_sig00 tcap inp s00 n00 vdd vss comparator_tg
xtg_sig01 vctrl inp s01 n01 vdd vss comparator_tg
xtg_sig10 vctrl inp s10 n10 vdd vss comparator_tg
xtg_sig11 vctrl inp s11 n11 vdd vss comparator_tg
xtg_ref00 vctrl inn s00 n00 vdd vss comparator_tg
xtg_ref01 vlow inn s01 n01 vdd vss comparator_tg
xtg_ref10 vhigh inn s10 n10 vdd vss comparator_tg
xtg_ref11 vmid inn s11 n11 vdd vss comparator_tg

* preamplifier, two resistively loaded stages of 40 uA and 20 uA
* The low-threshold NMOS pairs need only about 0.25 V of gate-source voltage, so the first
* stage works down to vlow at 1.14 V. The second stage keeps the latch's kick on its own
* outputs, away from the first stage and the inputs, and adds gain against the latch offset.
xmn_bias ibias ibias vss vss sg13_lv_nmos w=8u l=1u          $ wide, so the tails stay saturated at vlow
xmn_tail1 tail1 ibias vss vss sg13_lv_nmos w=32u l=1u ng=4   $ 40 uA, which sets the settling of o1p and o1n
xmn_inp1 o1n inp tail1 vss sg13_lv_nmos w=48u l=1.5u ng=8    $ 72 um2 for a 0.65 mV pair offset, wide for weak inversion
xmn_inn1 o1p inn tail1 vss sg13_lv_nmos w=48u l=1.5u ng=8
xr_load1p vdd o1p vss rppd w=1u l=78u                        $ about 17.5 kOhm, 0.35 V drop
xr_load1n vdd o1n vss rppd w=1u l=78u
xw_o1p o1p vss cparasitic c=3f
xw_o1n o1n vss cparasitic c=3f

xmn_tail2 tail2 ibias vss vss sg13_lv_nmos w=16u l=1u ng=2   $ 20 uA
xmn_inp2 o2n o1p tail2 vss sg13_lv_nmos w=16u l=1u ng=4      $ 16 um2, its offset divided by the first gain
xmn_inn2 o2p o1n tail2 vss sg13_lv_nmos w=16u l=1u ng=4
xr_load2p vdd o2p vss rppd w=1u l=155u                       $ about 35 kOhm, 0.35 V drop
xr_load2n vdd o2n vss rppd w=1u l=155u
xw_o2p o2p vss cparasitic c=3f
xw_o2n o2n vss cparasitic c=3f

* clock buffer
xinv_clkb clk clkb vdd vss comparator_inv
xinv_clki clkb clki vdd vss comparator_inv wn=2u wp=4u       $ drives the latch tail and four resets

* StrongARM latch, evaluates while clk is high
* o2p rises with the selected input, so la falls when that input is above its reference.
xmn_sa_tail st clki vss vss sg13_lv_nmos w=4u l=0.13u
xmn_sa_inp da o2p st vss sg13_lv_nmos w=4u l=0.2u            $ its offset divided by both gains
xmn_sa_inn db o2n st vss sg13_lv_nmos w=4u l=0.2u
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


.subckt comparator_inv a y vdd vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends comparator_inv


.subckt comparator_nand2 a b y vdd vss
xmn_a y a m vss sg13_lv_nmos w=1u l=0.13u
xmn_b m b vss vss sg13_lv_nmos w=1u l=0.13u
xmp_a y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_b y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator_nand2


.subckt comparator_nor2 a b y vdd vss
xmn_a y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_b y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_a y a m vdd sg13_lv_pmos w=2u l=0.13u
xmp_b m b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator_nor2


* sized to charge the first pair's gates within a fraction of a clock
* At ss, 1.14 V and -40 C both devices are barely on at vmid. With 1/2 um a 4 mV step took two
* more clocks to reach the first pair's gates, and 4/8 um settles it before the second clock.
.subckt comparator_tg a y on onb vdd vss
xmn a on y vss sg13_lv_nmos w=4u l=0.13u
xmp a onb y vdd sg13_lv_pmos w=8u l=0.13u
.ends comparator_tg
