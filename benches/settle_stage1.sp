savquad first integrator alone: settling of the swap in P1 and the integration in P2
* The first integrator runs with the decisions of the loop model and stage 2's sampling load, so it
* takes the loop's steps without the rest of the modulator. settle_post.py times it as in settle.sp.
.include "../spice/integrator1.spice"
.include "settle_stage1_sources.inc"
.param vdd=1.2 vddd=1.2 start=5n

* start
* The run starts at cycle 20 from the operating point, with the supplies up, and holds reset for
* five cycles. The start from zero with a 10 ns supply ramp that the bench used before simulated 20
* more cycles and still released reset with VBN1 10 mV (tt) to 21 mV (ss_cold) short of its value
* in the analysed window. The switched-capacitor nodes float at DC, so every node gets 1 Tohm to
* ground, which moves the 5 pF integrating capacitors by less than 1 uV over the run.
.option rshunt=1e12

* supplies, references, bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20
VCMS cm_src 0 0.55
RCM cm_src vcm 20
IBIAS 0 ibias 10u
XDRP vrefp 0 cap_cmim w=60u l=60u
XDRN vrefn 0 cap_cmim w=60u l=60u
XDRC vcm 0 cap_cmim w=60u l=60u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* 0.35 FS tone at 10.7836 MHz through 200 ohm per side
VINP inp_src 0 SIN(0.55 0.105 10.7836MEG {start - origin} 0 0)
VINN inn_src 0 SIN(0.55 -0.105 10.7836MEG {start - origin} 0 0)
RINP inp_src inp 200
RINN inn_src inn 200

* Controls
* The sources in settle_stage1_sources.inc drive the inputs of the clock generator's own output
* inverters, timed as the clocks bench's deck shows them at the corner's digital supply. Reset is
* released at cycle 25, and the DAC takes the loop model's decisions from there.
XDP1 p1 p1_in vddd 0 sg13g2_inv_16
XDP1B p1b p1b_in vddd 0 sg13g2_inv_16
XDP1E p1e p1e_in vddd 0 sg13g2_inv_8
XDP2 p2 p2_in vddd 0 sg13g2_inv_16
XDP2B p2b p2b_in vddd 0 sg13g2_inv_16
XDP2E p2e p2e_in vddd 0 sg13g2_inv_8
XDD d d_in vddd 0 sg13g2_inv_4
XDDN d_n d_n_in vddd 0 sg13g2_inv_4
XDDB db db_in vddd 0 sg13g2_inv_4
XDDBN db_n db_n_in vddd 0 sg13g2_inv_4
XDA1S a1s a1s_in vddd 0 sg13g2_inv_4
XDA1SB a1sb a1sb_in vddd 0 sg13g2_inv_4
XDA1X a1x a1x_in vddd 0 sg13g2_inv_4
XDA1XB a1xb a1xb_in vddd 0 sg13g2_inv_4
XDB1S b1s b1s_in vddd 0 sg13g2_inv_4
XDB1SB b1sb b1sb_in vddd 0 sg13g2_inv_4
XDB1X b1x b1x_in vddd 0 sg13g2_inv_4
XDB1XB b1xb b1xb_in vddd 0 sg13g2_inv_4

* trim at mid-code
VT4 trim4 0 {vdd}
VT0 trim0 0 0

XI1 inp inn vrefp vrefn vcm vcmi v1p v1n cmc1 p1 p1b p1e p2 p2b p2e d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb trim0 trim0 trim0 trim0 trim4 vbp1 vbpc1 vbnc1 vbn1 vdda 0 integrator1

* common modes at the start
* The OTA's common-mode sense capacitors and the summing nodes float at DC. Left alone, the
* operating point put the outputs near the supply and the summing nodes 0.37 V above VCMI at
* ss_cold, and the recovery moved VCMI by up to 11 mV in the window. For the operating point
* alone, CMC is trimmed until the output common mode equals VCM and the summing nodes are held on
* VCMI, and both are let go within 1 ns, well before the first clock edge.
VHOLD hold 0 PWL(0 1 1n 0)
BHOLD 0 cmc1 I = v(hold) * 1m * ((v(v1p) + v(v1n)) / 2 - v(vcm))
BSUMP 0 xi1.sump I = v(hold) * 1m * (v(vcmi) - v(xi1.sump))
BSUMN 0 xi1.sumn I = v(hold) * 1m * (v(vcmi) - v(xi1.sumn))

* Stage 2's sampling load
* Cs2 takes stage 1 in P1 and is cleared in P2, its top plate on VCMI, as in stage2_network. The
* bottom-plate switches have the size and junctions of the bootstrapped switch's main device. Their
* gates swing to VDDA + 0.55 V from their own drivers, which gives the bootstrapped gate at
* mid-swing. A transmission gate on VDDA alone was tried and read 2 to 5 kohm at 0.5 to 0.6 V at
* ss_cold, and its resistance, different on the two sides, turned the P1E kick into a differential
* step of 0.3 mV that spoiled the swap's settling.
VGATE vgate 0 {vdd + 0.55}
XDP1H p1h p1h_in vgate 0 sg13g2_inv_4
XDP2H p2h p2h_in vgate 0 sg13g2_inv_4
XLSP v1p p1h l2bp 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XLSN v1n p1h l2bn 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XLCP vcm p2h l2bp 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XLCN vcm p2h l2bn 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XCS2P l2tp l2bp cap_cmim w=16.28u l=16.28u
XCS2N l2tn l2bn cap_cmim w=16.28u l=16.28u
XLTP l2tp p1e vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.51p ad=0.51p ps=6.4u pd=6.4u
XLTN l2tn p1e vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.51p ad=0.51p ps=6.4u pd=6.4u
XLRP l2tp p2e vcmi 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XLRN l2tn p2e vcmi 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u

.control
set num_threads=1
save v(v1p) v(v1n) v(p2) v(p1e) v(p2e)
let stop = 1687.2n - origin
tran 20p $&stop 0 0.5n
let v1 = v(v1p) - v(v1n)
linearize v1 v(p2) v(p1e) v(p2e)

* times from cycle 0, as settle_post.py counts cycles
let cycle_time = time + origin
setscale cycle_time
wrdata settle.txt v1 v(p2) v(p1e) v(p2e)
.endc
.end
