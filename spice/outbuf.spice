* outbuf: AC-coupled CML-to-CMOS output buffer with a duty-cycle loop
.subckt outbuf inp inn en ibias out vdd vss

* bias and enable
* 10 uA through 26 kOhm above the diode puts the pair gates about 0.26 V over a Vgs
xrbias ibias mirror vss rppd w=0.5u l=50u
xmdiode mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u
* small inverter, it drives only switch gates
xmdisp disable en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdisn disable en vss vss sg13_lv_nmos w=0.3u l=0.13u
* disabled, the diode is shorted so that every mirror turns off, and ibias flows to vss
xmoff mirror disable vss vss sg13_lv_nmos w=1u l=0.13u

* input coupling
* smallest cap_cmim (74 fF), about five times the pair gate
xcinp inp cml_inp cap_cmim w=7u l=7u
xcinn inn cml_inn cap_cmim w=7u l=7u
* 21 kOhm is over 25 times the coupling cap's reactance at 2.73 GHz
xrinp ibias cml_inp vss rppd w=0.5u l=40u
xrinn ibias cml_inn vss rppd w=0.5u l=40u
xwinp cml_inp vss cparasitic c=3f
xwinn cml_inn vss cparasitic c=3f

* CML stage
* 8 um pair fully steers at the 0.4 V differential amplitude left after coupling
xmcmlp cml_outn cml_inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmcmln cml_outp cml_inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
* 2.1 kOhm times 600 uA would drop 1.25 V, so the pair limits at the nominal 10 uA, and the
* beta multiplier's 6 uA at ss and -40 C still leaves 0.75 V of swing
xrloadp vdd cml_outp vss rppd w=2u l=16u
xrloadn vdd cml_outn vss rppd w=2u l=16u
* 60 times the diode
xmtail tail mirror vss vss sg13_lv_nmos w=60u l=0.5u ng=12
xwoutp cml_outp vss cparasitic c=5f
xwoutn cml_outn vss cparasitic c=5f

* split-gate amplifier bias
* an inverter biased at its own threshold has a gain near 1 at 2.87 GHz at ss and -40 C, where
* vdd barely exceeds the two thresholds, so the amplifier gates are biased apart for 100 uA
xmqn qbias mirror vss vss sg13_lv_nmos w=1u l=0.5u
xmqd qbias qbias vdd vdd sg13_lv_pmos w=2u l=0.5u
xmqs gate_bias qbias vdd vdd sg13_lv_pmos w=2u l=0.5u
* replica at a tenth of the amplifier NMOS
xmqr gate_bias gate_bias vss vss sg13_lv_nmos w=0.2u l=0.13u

* split-gate amplifiers
* NMOS gate from the replica, PMOS gate self-biased from the output
xcanp cml_outp amp_gn_p cap_cmim w=7u l=7u
xcapp cml_outp amp_gp_p cap_cmim w=7u l=7u
xranp gate_bias amp_gn_p vss rppd w=0.5u l=40u
xrapp amp_p amp_gp_p vss rppd w=0.5u l=40u
xmanp amp_p amp_gn_p vss vss sg13_lv_nmos w=2u l=0.13u
xmapp amp_p amp_gp_p vdd vdd sg13_lv_pmos w=6u l=0.13u
xcann cml_outn amp_gn_n cap_cmim w=7u l=7u
xcapn cml_outn amp_gp_n cap_cmim w=7u l=7u
xrann gate_bias amp_gn_n vss rppd w=0.5u l=40u
xrapn amp_n amp_gp_n vss rppd w=0.5u l=40u
xmann amp_n amp_gn_n vss vss sg13_lv_nmos w=2u l=0.13u
xmapn amp_n amp_gp_n vdd vdd sg13_lv_pmos w=6u l=0.13u
xwamp amp_p vss cparasitic c=3f
xwamn amp_n vss cparasitic c=3f

* slicer coupling
* The slicers are split-gate stages too. A self-biased inverter had a gain near 1 at 3.03 GHz at
* ss and -40 C, and with 0.2 V a side the chain behind it lost pulses.
xcslp amp_p slice_p cap_cmim w=7u l=7u
xcsln amp_n slice_n cap_cmim w=7u l=7u
xcsgp amp_p slice_gn_p cap_cmim w=7u l=7u
xcsgn amp_n slice_gn_n cap_cmim w=7u l=7u
* PMOS gates self-biased from the slicer outputs through 21 kOhm, which carry the steering current
xrslp stage1_p slice_p vss rppd w=0.5u l=40u
xrsln stage1_n slice_n vss rppd w=0.5u l=40u
* NMOS gates from the replica, as in the amplifiers
xrsgp gate_bias slice_gn_p vss rppd w=0.5u l=40u
xrsgn gate_bias slice_gn_n vss rppd w=0.5u l=40u
xwslp slice_p vss cparasitic c=3f
xwsln slice_n vss cparasitic c=3f
xwsgp slice_gn_p vss cparasitic c=3f
xwsgn slice_gn_n vss cparasitic c=3f

* inverters
* every inverter is 3:1, so that rise and fall stay matched at ss and -40 C where the PMOS is weakest
* the n half only balances the CML and the steering pair, so it stops after its slicer
xm1p stage1_p slice_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xm1n stage1_p slice_gn_p foot_p vss sg13_lv_nmos w=1.5u l=0.13u
xm2p stage1_n slice_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xm2n stage1_n slice_gn_n foot_n vss sg13_lv_nmos w=1.5u l=0.13u
* footers stop the slicer current when disabled, and out then parks low
xmfootp foot_p en vss vss sg13_lv_nmos w=4u l=0.13u
xmfootn foot_n en vss vss sg13_lv_nmos w=4u l=0.13u
xws1p stage1_p vss cparasitic c=3f
xws1n stage1_n vss cparasitic c=3f
xm3p stage2_p stage1_p vdd vdd sg13_lv_pmos w=6u l=0.13u
xm3n stage2_p stage1_p vss vss sg13_lv_nmos w=2u l=0.13u
xws2p stage2_p vss cparasitic c=3f
xm5p stage3_p stage2_p vdd vdd sg13_lv_pmos w=9u l=0.13u
xm5n stage3_p stage2_p vss vss sg13_lv_nmos w=3u l=0.13u
xws3p stage3_p vss cparasitic c=5f

* output driver, out is inverted from inp
* 20-80 % edges of about 55 ps into 100 fF at ss and 125 C
xmop out stage3_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xmon out stage3_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xwout out vss cparasitic c=5f

* duty loop
* out averaged over 3.7 ns, against vdd/2 from a matched pair of resistors
xravg out average vss rppd w=0.5u l=96u
xcavg average vss cap_cmim w=7u l=7u
xwavg average vss cparasitic c=2f
* the divider stays on, 6 uA, so that the integrator can be preset to it at once
xrhalf1 vdd half vss rppd w=0.5u l=192u
xrhalf2 half vss vss rppd w=0.5u l=192u
* 0.25 pF to each rail keep half at vdd/2 against the pair gates and the preset
xchalfp half vdd cap_cmim w=13u l=13u
xchalfn half vss cap_cmim w=13u l=13u

* integrator, trim rises while the duty is above half
* 4/2 um pair for about 2 mV of offset, 0.2 % of duty
* long devices keep the systematic offset to a few mV although trim and imirror sit apart
xmia imirror average itail vss sg13_lv_nmos w=4u l=2u
xmib trim half itail vss sg13_lv_nmos w=4u l=2u
* 4/2 um loads keep imirror 0.2 V above itail at ff, 125 C and 1.14 V, so the pair stays saturated
xmim imirror imirror vdd vdd sg13_lv_pmos w=4u l=2u
xmio trim imirror vdd vdd sg13_lv_pmos w=4u l=2u
* 5 uA tail, off during the hold so that the integrator does not pull against the preset
xmit itail_sw mirror vss vss sg13_lv_nmos w=0.5u l=0.5u
xmitsw itail hold_b itail_sw vss sg13_lv_nmos w=1u l=0.13u
* 1 pF settles the loop within about 150 ns of the hold at every corner, slower than the 43 MHz averaging pole
xcint trim vss cap_cmim w=26u l=26u
* trim is held at half, where the steering pair is balanced, until about 60 ns after the enable,
* so that the integrator does not wind up while the mirrors and the chain start
xmpresetn trim hold half vss sg13_lv_nmos w=1u l=0.13u
xmpresetp trim hold_b half vdd sg13_lv_pmos w=1u l=0.13u

* hold timer, a 4.5 uA copy of the steering bias ramps 0.4 pF, and starts with the mirrors
xmtimer ramp half_tail vdd vdd sg13_lv_pmos w=2u l=1u
xctimer ramp vss cap_cmim w=16.5u l=16.5u
xmtimerrst ramp disable vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrdyp1 ramp_b ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrdyn1 ramp_b ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrdyp2 ready ramp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrdyn2 ready ramp_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* hold is the NAND of en and ready
xmholdp1 hold en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmholdp2 hold ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmholdn1 hold en hold_mid vss sg13_lv_nmos w=0.6u l=0.13u
xmholdn2 hold_mid ready vss vss sg13_lv_nmos w=0.6u l=0.13u
xmholdbp hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmholdbn hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* steering pair, up to 9 uA into each slicer, 1 to 3 % of duty per uA over the corners
xmsteerp slice_p trim steer vss sg13_lv_nmos w=2u l=0.5u
xmsteern slice_n half steer vss sg13_lv_nmos w=2u l=0.5u
xmsteert steer mirror vss vss sg13_lv_nmos w=4u l=2u
* half the tail sourced back into each side, so that the slicers see no common-mode shift
* a copy of the tail into a two-finger diode, so that every ratio is one of whole devices
* tail and copy are 2 um long, and their residual difference of about 10 % is taken up by the loop
xmhalfn half_tail mirror vss vss sg13_lv_nmos w=4u l=2u
xmhalfd half_tail half_tail vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmhalfp slice_p half_tail vdd vdd sg13_lv_pmos w=2u l=1u
xmhalfq slice_n half_tail vdd vdd sg13_lv_pmos w=2u l=1u
.ends outbuf
