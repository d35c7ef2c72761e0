* pfd: reset-path-free phase-frequency detector
.subckt pfd ref fb force ibias up upb dn dnb vdd vss

* delay bias
xmn_bias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u      $ 10 uA diode, same length as the starving devices
xmn_bias_c vss ibias vss vss sg13_lv_nmos w=8u l=8u        $ 0.5 pF, holds the starving gates against drain coupling

* force select
xinv_fs1 force fsb vdd vss pfd_inv
xinv_fs2 fsb fs vdd vss pfd_inv

* input buffers
xinv_ref1 ref ref1 vdd vss pfd_inv
xinv_ref2 ref1 refb vdd vss pfd_inv wn=1u wp=2u            $ drives three mux inputs
xinv_fb1 fb fb1 vdd vss pfd_inv
xinv_fb2 fb1 fbb vdd vss pfd_inv wn=1u wp=2u
xnand_fbload fbb fbb fbload vdd vss pfd_nand2              $ two dummy inputs, so fbb sees the load of refb

* matched muxes: force=1 puts the reference on both paths
xmux_r refb refb fs fsb r vdd vss pfd_mux
xmux_f fbb refb fs fsb f vdd vss pfd_mux

* direct and delayed copies of both inputs
* The direct copies pass the same gates as the delayed ones with an unstarved pull-down, so
* the overlap follows the current-starved ramp and not the gate delays around it.
xquick_r r rq vdd vss pfd_quick
xquick_f f fq vdd vss pfd_quick
xdelay_r r rd ibias vdd vss pfd_delay
xdelay_f f fd ibias vdd vss pfd_delay

* edge memories
* Each input edge is held until its partner arrives, whatever the inputs' high times. Neither
* memory resets from the detector outputs (Type II detector with no reset path, thesis on the
* DVB-H synthesizer detector, section 2.3.2).
xcore_d rq fq sr sf rsta vdd vss pfd_core
xcore_l rd fd srl sfl rstl vdd vss pfd_core

* output latches
* Set while the direct memory holds an edge, cleared by the delayed memory's reset, so the edge
* memory and the overlap delay are separate parts and a late edge is never lost (paper on
* detectors for fast frequency acquisition, section III). sr and sf stay low until one gate
* after rsta falls, long enough to set a latch and well short of rstl. The two inverters match
* the set path to the clearing path, whose memory takes two more gates (rs and rst) to reset, so
* the overlap keeps its spread over corners.
xinv_sr1 sr srb vdd vss pfd_inv
xinv_sr2 srb srd vdd vss pfd_inv wn=1u wp=2u               $ sets a latch against its own feedback
xinv_sf1 sf sfb vdd vss pfd_inv
xinv_sf2 sfb sfd vdd vss pfd_inv wn=1u wp=2u
xnand_uq srd uqb uq vdd vss pfd_nand2
xnand_uqb rstl uq uqb vdd vss pfd_nand2
xnand_dq sfd dqb dq vdd vss pfd_nand2
xnand_dqb rstl dq dqb vdd vss pfd_nand2

* complementary drivers, the pass gate matching one inverter
* The first inverter is skewed so that the outputs rise one gate later than they fall. That
* makes up for the extra gate of the clearing path, so the overlap follows the ramp at every corner.
xinv_u0 uq u0 vdd vss pfd_inv wn=1u wp=3u
xinv_u1 u0 u1 vdd vss pfd_inv wn=1u wp=2u
xpass_u u0 ut vdd vss vdd vss pfd_pass
xinv_up ut up vdd vss pfd_inv wn=2u wp=4u                 $ a pump switch gate and the route
xinv_upb u1 upb vdd vss pfd_inv wn=2u wp=4u
xinv_d0 dq d0 vdd vss pfd_inv wn=1u wp=3u
xinv_d1 d0 d1 vdd vss pfd_inv wn=1u wp=2u
xpass_d d0 dt vdd vss vdd vss pfd_pass
xinv_dn dt dn vdd vss pfd_inv wn=2u wp=4u
xinv_dnb d1 dnb vdd vss pfd_inv wn=2u wp=4u

* estimated wire loads
xw_ref ref vss cparasitic c=3f
xw_fb fb vss cparasitic c=3f
xw_ibias ibias vss cparasitic c=3f
xw_r r vss cparasitic c=3f
xw_f f vss cparasitic c=3f
xw_rd rd vss cparasitic c=2f
xw_fd fd vss cparasitic c=2f
xw_rq rq vss cparasitic c=2f
xw_fq fq vss cparasitic c=2f
xw_rsta rsta vss cparasitic c=3f
xw_rstl rstl vss cparasitic c=3f
xw_up up vss cparasitic c=2f
xw_upb upb vss cparasitic c=2f
xw_dn dn vss cparasitic c=2f
xw_dnb dnb vss cparasitic c=2f
.ends pfd

.subckt pfd_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=1u wp=1u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xmnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends pfd_nand2

.subckt pfd_pass a y on onb vdd vss
xmn a on y vss sg13_lv_nmos w=1u l=0.13u
xmp a onb y vdd sg13_lv_pmos w=2u l=0.13u
.ends pfd_pass

* y = s ? b : a, the same two gates on either input
.subckt pfd_mux a b s sb y vdd vss
xnand_a a sb na vdd vss pfd_nand2
xnand_b b s nb vdd vss pfd_nand2
xnand_y na nb y vdd vss pfd_nand2
.ends pfd_mux

* edge memory, one side per input, rst low while both sides hold an edge
* A side takes an edge (sr low) only if its input has been low since it took the last one (arm
* high), so an input still high after a reset is not taken twice. An edge that comes during a
* reset is held by its request (ry) and taken when the reset ends, not lost, which keeps the
* characteristic monotonic out to a phase error of 0.95 of a period. arm is cleared while the side
* holds an edge and its input is high.
.subckt pfd_core r f sr sf rst vdd vss
xnand_rt r rarm rt vdd vss pfd_nand2 wn=1u wp=2u         $ wide pull-up, the recovery after a reset is a chain of rising edges
xnand_ry sr rt ry vdd vss pfd_nand2 wn=1u wp=2u          $ as rt
xnand_rs rst ry sr vdd vss pfd_nand2 wn=2u wp=6u         $ strong pull-up, so the DC solution is idle and not the latch midpoint
xinv_rs sr rs vdd vss pfd_inv wn=1u wp=2u                $ drives the reset gate, on the recovery path
xnand_rx rarm sr rx vdd vss pfd_nand2
xnand_rarm r rx rarm vdd vss pfd_nand2
xnand_ft f farm ft vdd vss pfd_nand2 wn=1u wp=2u         $ as the ref side
xnand_fy sf ft fy vdd vss pfd_nand2 wn=1u wp=2u
xnand_fs rst fy sf vdd vss pfd_nand2 wn=2u wp=6u
xinv_fs sf fs vdd vss pfd_inv wn=1u wp=2u
xnand_fx farm sf fx vdd vss pfd_nand2
xnand_farm f fx farm vdd vss pfd_nand2
xnand_rst rs fs rst vdd vss pfd_nand2 wn=2u wp=3u        $ both sides and, in the delayed memory, both output latches
.ends pfd_core

* current-starved rising-edge delay
* The starving current flows all the time and is steered either into s1 or to vdd, so the
* node between the switch and the source never has to recharge. The source resistor lets the
* current rise when hot, where ibias (from the V/R converter) falls with vdd and the rppd.
.subckt pfd_delay a y nb vdd vss
xinv_a a ab vdd vss pfd_inv
xmp_pre s1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_steer s1 a ns vss sg13_lv_nmos w=2u l=0.13u
xmn_dump vdd ab ns vss sg13_lv_nmos w=2u l=0.13u
xmn_src ns nb nr vss sg13_lv_nmos w=38u l=0.5u ng=4        $ about 30 uA, sets the ramp
xr_src nr vss vss rppd w=0.5u l=3.2u                        $ 1.8 kOhm degeneration, flattens the ramp over corners
xmp_trip s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_trip s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_s3 s2 s3 vdd vss pfd_inv
xinv_y s3 y vdd vss pfd_inv wn=1u wp=2u
.ends pfd_delay

* the same gates as pfd_delay with a plain pull-down
.subckt pfd_quick a y vdd vss
xinv_a a ab vdd vss pfd_inv
xmp_pre s1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_steer s1 a ns vss sg13_lv_nmos w=2u l=0.13u
xmn_src ns vdd vss vss sg13_lv_nmos w=2u l=0.13u
xmp_trip s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_trip s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_s3 s2 s3 vdd vss pfd_inv
xinv_y s3 y vdd vss pfd_inv wn=1u wp=2u
.ends pfd_quick

