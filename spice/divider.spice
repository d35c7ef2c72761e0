* divider: four-cell 2/3 chain, ratio 16 + p0 + 2 p1 + 4 p2 + 8 p3

* CML latch, transparent while ck is high
.subckt divider_latch dp dn qp qn ck ckb nb vdd vss
* 2.7 kOhm loads, 0.65 V swing at 240 uA
xrp vdd qp vss rppd w=0.5u l=5u
xrn vdd qn vss rppd w=0.5u l=5u
* sample pair switches the whole tail on 0.2 V of input
xs1 qn dp s vss sg13_lv_nmos w=2u l=0.13u
xs2 qp dn s vss sg13_lv_nmos w=2u l=0.13u
* hold pair as wide as the sample pair, so the held level does not sag at the slow corner
xh1 qn qp h vss sg13_lv_nmos w=2u l=0.13u
xh2 qp qn h vss sg13_lv_nmos w=2u l=0.13u
* clock pair wide for a low gate-source drop, so the clock common mode sits near 0.7 V
xc1 s ck t vss sg13_lv_nmos w=6u l=0.13u
xc2 h ckb t vss sg13_lv_nmos w=6u l=0.13u
* tail: 48 fingers of the diode's 2 um, 24 times its current at a low density, so its
* saturation voltage stays near the weak-inversion floor (0.13 V at tt)
xt t nb vss vss sg13_lv_nmos w=96u l=0.25u ng=48
xwp qp vss cparasitic c=5f
xwn qn vss cparasitic c=5f
.ends

* CML latch with a forcing device on its sample side: while mc and bp are high, the latch
* samples qp low whatever its data, because the forcing device outweighs the sample pair.
* It acts only while the latch is transparent and draws no current of its own.
* Other sizes as in the plain latch.
.subckt divider_latchforce dp dn qp qn ck ckb bp mc nb vdd vss
xrp vdd qp vss rppd w=0.5u l=5u
xrn vdd qn vss rppd w=0.5u l=5u
xs1 qn dp s vss sg13_lv_nmos w=2u l=0.13u
xs2 qp dn s vss sg13_lv_nmos w=2u l=0.13u
* three times the sample transistor, at the same gate level, so it takes most of the current
xf qp bp y vss sg13_lv_nmos w=6u l=0.13u
* enable switch as wide as the forcing device. At 12 um the master's held level fell to 0.04 V
* after mc rose at fast near 2.6 and 2.8 GHz, and the cell swallowed two cycles for one; at 6 um
* from 2.45 to 3.45 GHz at tt, slow and fast the slave's held level stays above 0.16 V and the
* master's above 0.05 V (0.05 V at slow, 2.45 GHz), and every period counts right.
xen y mc s vss sg13_lv_nmos w=6u l=0.13u
xh1 qn qp h vss sg13_lv_nmos w=2u l=0.13u
xh2 qp qn h vss sg13_lv_nmos w=2u l=0.13u
xc1 s ck t vss sg13_lv_nmos w=6u l=0.13u
xc2 h ckb t vss sg13_lv_nmos w=6u l=0.13u
xt t nb vss vss sg13_lv_nmos w=96u l=0.25u ng=48
xwp qp vss cparasitic c=5f
xwn qn vss cparasitic c=5f
.ends

* CML-to-CMOS converter's amplifier: out rises with ap - an, over most of the supply, and the
* second cell's clock gate squares it up
.subckt divider_tocmos ap an out nb vdd vss
* 120 uA tail, 24 diode fingers, for the output's speed at the top of the slow corner's range
xt t nb vss vss sg13_lv_nmos w=48u l=0.25u ng=24
* Wide pair, so the first cell's swing steers nearly all of the tail at every corner. The an side is 30 % wider: a balanced input, as at the
* operating point, then reads as ap low and out low, so the chain's operating point
* starts with its clocks low and solves.
* out rises through the mirror turning on, its fast edge, and that edge starts the clock's rise.
xm1 d1 ap t vss sg13_lv_nmos w=6u l=0.13u
xm2 out an t vss sg13_lv_nmos w=7.8u l=0.13u
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xp2 out d1 vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends

* static gates, minimum length, PMOS twice the NMOS
.subckt divider_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt divider_invx4 a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends

.subckt divider_nand2 a b y vdd vss
xna y a m vss sg13_lv_nmos w=1u l=0.13u
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt divider_nand3 a b c y vdd vss
xna y a m1 vss sg13_lv_nmos w=1.5u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u
xnc m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt divider_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=1u l=0.13u
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u
xnc y c vss vss sg13_lv_nmos w=1u l=0.13u
xpc m1 c vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=4u l=0.13u
xpa y a m2 vdd sg13_lv_pmos w=4u l=0.13u
.ends

* Sync gate of the second cell's clock, the toggling input a next to the output. Its falling
* edge, through the NMOS stack, starts the clock's rise. 3 um on a squares up the converter's
* swing, which stops 0.2 to 0.3 V short of either rail with slow devices at -40 C.
.subckt divider_nand2x a b y vdd vss
xna y a m vss sg13_lv_nmos w=3u l=0.13u
xnb m b vss vss sg13_lv_nmos w=3u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

* clock driver of the second cell (twelve clock gates)
.subckt divider_invc a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=5u l=0.13u
.ends

* y = not (a or (b and c))
* c acts only while b is high, so its devices are small: they load the converter's amplifier.
.subckt divider_aoi21 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=1u l=0.13u
xnb y b m vss sg13_lv_nmos w=1u l=0.13u
xnc m c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa n a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb y b n vdd sg13_lv_pmos w=3u l=0.13u
xpc y c n vdd sg13_lv_pmos w=1u l=0.13u
.ends

* TSPC flip-flop, qb = not d, taken on the ck rising edge
* stage 1 PMOS stack 1.5 um against 0.6 um NMOS for an even threshold, later stages 1 um
.subckt divider_tspc d ck qb vdd vss
xp1 u ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 n1 d u vdd sg13_lv_pmos w=1.5u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 n2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 n2 n1 m vss sg13_lv_nmos w=1u l=0.13u
xn3 m ck vss vss sg13_lv_nmos w=1u l=0.13u
xp4 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4 qb ck k vss sg13_lv_nmos w=1u l=0.13u
xn5 k n2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends

* TSPC flip-flop holding qb low while sync is high
* The output stage floats while ck is low, and sync holds ck low, so a small device sets it.
.subckt divider_tspcr d ck qb sync vdd vss
xff d ck qb vdd vss divider_tspc
xr qb sync vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* TSPC flip-flop with ab' = not (ab and x), holding ab high while syncb is low
* widths as in the plain flip-flop, with 1 um NMOS in the two-high stack
.subckt divider_tspca ab x ck syncb vdd vss
xp1 u ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 n1 ab u vdd sg13_lv_pmos w=1.5u l=0.13u
xp3 n1 x u vdd sg13_lv_pmos w=1.5u l=0.13u
xn1 n1 ab j vss sg13_lv_nmos w=1u l=0.13u
xn2 j x vss vss sg13_lv_nmos w=1u l=0.13u
xp4 n2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 n2 n1 m vss sg13_lv_nmos w=1u l=0.13u
xn4 m ck vss vss sg13_lv_nmos w=1u l=0.13u
xp5 ab n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn5 ab ck k vss sg13_lv_nmos w=1u l=0.13u
xn6 k n2 vss vss sg13_lv_nmos w=1u l=0.13u
xs ab syncb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* TSPC flip-flop driving the first cell's enable switch, holding qb low while sync is high
* Twice the usual widths, since it sits on the first cell's critical path. qb drives the switch
* itself, so its falling edge takes one stage after ck and its rising edge two.
.subckt divider_tspce d ck qb sync vdd vss
xp1 u ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xp2 n1 d u vdd sg13_lv_pmos w=3u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=1.2u l=0.13u
xp3 n2 ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 n2 n1 m vss sg13_lv_nmos w=2u l=0.13u
xn3 m ck vss vss sg13_lv_nmos w=2u l=0.13u
xp4 qb n2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn4 qb ck k vss sg13_lv_nmos w=2u l=0.13u
xn5 k n2 vss vss sg13_lv_nmos w=2u l=0.13u
xr qb sync vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* TSPC 2/3 cell: a' = not a and x, b' = a, with x = not (b and mc) from outside
* It divides by 3 when mc is high at the ck edge that ends a's low phase.
* a drives the next cell's clock (about ten gates), so its inverter is four times the minimum.
.subckt divider_tspccell ck x a ab b bb sync syncb vdd vss
xa ab x ck syncb vdd vss divider_tspca
xia ab a vdd vss divider_invx4
xb a ck bb sync vdd vss divider_tspcr
xib bb b vdd vss divider_inv
xwa a vss cparasitic c=3f
xwb b vss cparasitic c=2f
.ends

.subckt divider inp inn p0 p1 p2 p3 sync ibias fb vdd vss

* bias: about 10 uA from the bias block into two 2 um fingers, the unit of every tail
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=0.25u ng=2
xnm pb ibias vss vss sg13_lv_nmos w=4u l=0.25u ng=2
xpd pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u
xpm vcm pb vdd vdd sg13_lv_pmos w=2u l=0.5u

* Clock common mode from a replica of a clock transistor near its current density
* (10 uA in 0.6 um against 120 uA in 6 um), over 14.4 kOhm for the tail's headroom.
* A larger drop starves the clock pair at slow and the latches stop toggling.
* It tracks the threshold over the corners.
xnc vcm vcm r vss sg13_lv_nmos w=0.6u l=0.13u
xrc r vss vss rppd w=0.5u l=27u
xcc vcm vss cap_cmim w=10u l=10u

* first cell: CML, clocked straight from the coupled tank
* 216 fF couplings pass about 0.8 of the tank swing over the 24 um of clock gates a side
xcp inp ckp cap_cmim w=12u l=12u
xcn inn ckn cap_cmim w=12u l=12u
* 21 kOhm bias resistors, a corner far below the tank frequency
xbp ckp vcm vss rppd w=0.5u l=40u
xbn ckn vcm vss rppd w=0.5u l=40u
* b is one input cycle behind a, so it is high over the master's last transparent phase
* before the edge where a would rise. Forcing the master low there holds a low a cycle more.
xma an ap map man ckn ckp bp mc0 ibias vdd vss divider_latchforce
xsa map man ap an ckp ckn ibias vdd vss divider_latch
xmb ap an mbp mbn ckn ckp ibias vdd vss divider_latch
xsb mbp mbn bp bn ckp ckn ibias vdd vss divider_latch

* to CMOS
xtc ap an c0 ibias vdd vss divider_tocmos
xg0 c0 syncb c1b vdd vss divider_nand2x
xg1 c1b c1 vdd vss divider_invc
xwc c1 vss cparasitic c=3f

* Restart: sync holds the second cell's clock low, so every TSPC cell sits in its
* precharge phase, and sets a = 0, b = 1 in every cell. That is the chain's state seven
* input cycles after an fb rising edge, with fb high. After sync falls the chain runs on
* from there, so the first fb rising edge comes about N - 7 input cycles later. The chain's
* delay and the phase of the free-running first cell add -3 to +4 (18 to 25 at N = 28).
xis sync syncb vdd vss divider_inv

* TSPC cells
xc1 c1 x1 a1 ab1 b1 bb1 sync syncb vdd vss divider_tspccell
xc2 a1 x2 a2 ab2 b2 bb2 sync syncb vdd vss divider_tspccell
xc3 a2 x3 a3 ab3 b3 bb3 sync syncb vdd vss divider_tspccell

* modulus logic
xl3 b3 q3 x3 vdd vss divider_nand2
xl2 b2 b3 q2 x2 vdd vss divider_nand3
xl1a b2 b3 q1 mc1b vdd vss divider_nand3
xl1b mc1b mc1 vdd vss divider_inv
xl1 b1 mc1 x1 vdd vss divider_nand2
* The first cell's enable comes from a flip-flop of its own in the second cell's clock,
* driving the enable switch directly, because it has to settle within one and a half input
* cycles of the first cell's output edge. The window gate works on the flip-flops' own outputs,
* since it has to settle within two input cycles of that edge through two cells.
xl0a bb2 bb3 qb0 g0 vdd vss divider_nor3
xl0n a1 g0 e0 vdd vss divider_nand2
xl0c e0 c1 mc0 sync vdd vss divider_tspce

* Word register. p may change from just after one fb rising edge until 3 ns before the
* next, and the word present at an fb rising edge sets the length of the period that this
* edge starts. The cells read their bits between 8 input cycles after an fb edge and
* 8 before the next, too early for a word that settles 1.5 ns after the edge, so they
* never see the pins directly. While sync is high the register runs on the first cell's
* output, so it holds the word present when sync falls.
xck a3 sync c0 ckr vdd vss divider_aoi21
xwr ckr vss cparasitic c=3f
xr0 p0 ckr qb0 vdd vss divider_tspc
xr1 p1 ckr qb1 vdd vss divider_tspc
xr2 p2 ckr qb2 vdd vss divider_tspc
xr3 p3 ckr qb3 vdd vss divider_tspc
xq0 qb0 q0 vdd vss divider_inv
xq1 qb1 q1 vdd vss divider_inv
xq2 qb2 q2 vdd vss divider_inv
xq3 qb3 q3 vdd vss divider_inv

* output: fb = not a3, high for one or two of the last cell's input cycles
xo a3 fb vdd vss divider_invx4
.ends
