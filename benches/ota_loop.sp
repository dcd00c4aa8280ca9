ota_loop: phase margins of the integrator loops, the OTA common-mode loops and the cascode regulators

* The open refresh capacitors float at DC, so every node gets 1 Tohm to ground.
.option rshunt=1e12

.param period=23.364n half={period/2} gap=0.4n edge=100p
.param clocks=1 target=0.55
.param vinj=0 iinj=0 cmcinj=0 cmoinj=0 reginj=0 regcur=0

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS vdda ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* VCM and VREFN through their sources and the macro's decoupling
VCM vcm_source 0 0.55
RCM vcm_source vcm 20
XDCM vcm 0 cap_cmim w=60u l=60u
VREFN vrefn_source 0 0.25
RREFN vrefn_source vrefn 20
XDREFN vrefn 0 cap_cmim w=60u l=60u

* phases for the CMFB refresh, held low once clocks=0
VPH1 ph1 0 pulse(0 {vddd*clocks} {gap} {edge} {edge} {half-2*gap-edge} {period})
VPH1B ph1b 0 pulse({vddd} {vddd*(1-clocks)} {gap} {edge} {edge} {half-2*gap-edge} {period})
VPH2 ph2 0 pulse(0 {vddd*clocks} {half+gap} {edge} {edge} {half-2*gap-edge} {period})
VPH2B ph2b 0 pulse({vddd} {vddd*(1-clocks)} {half+gap} {edge} {edge} {half-2*gap-edge} {period})

* network switch gates, all closed in the phase measured
* Each bootstrapped switch is stood in for by its own main device (12u/0.13u) with the
* gate held at VCM plus VDDA, the level its boost capacitor gives it.
VON on 0 {vddd}
VBOOST boost 0 {0.55+vdd}

* CMC holds
* The output common mode moves about 1000 times as much as CMC, and pA leakage shifts CMC by
* tens of mV across 1 Gohm, so each hold trims itself at DC until its output common mode
* equals VCM's source value.
RCMC1 cmc1 hold1 1g
BHOLD1 hold1 0 v=v(vbn1)+100*((v(o1p)+v(o1n))/2-{target})
RCMC2 cmc2 hold2 1g
BHOLD2 hold2 0 v=v(vbn1)+100*((v(o2p)+v(o2n))/2-{target})
RCMC3 cmc3 hold3 1g
BHOLD3 hold3 0 v=v(vbn2)+100*((v(o3p)+v(o3n))/2-{target})

* operating point of the AC runs
* The clocks stand still at the start of the clocked run, so its initial operating point is the
* very circuit of the AC runs, with every hold at VCM's source value. Holds trimmed to the clocked
* output common modes (5 to 9 mV below it), with CMC started from its clocked value, found that
* operating point or not with the sixth digit of the target (ff_cold), so the AC runs keep
* VCM's value, which every corner's clocked run has solved.

* stage 1 in its integration phase
* The P regulator loop is opened between its fold node and its sense pin. The N side is its
* mirror image and is closed.
XOTA1 r1p f1n f1p f1n a1p a1n o1p o1n cmc1 vcm ph1 ph2 ph1b ph2b vbp1 vbpc1 vbnc1 vbn1 vdda 0
+ ota_core
VREG1 r1p f1p dc 0 ac {reginj}
IREG1 0 r1p dc 0 ac {regcur}

* loop probes between the summing nodes and the OTA inputs
* The summing nodes are held through 10 Mohm, not 1 Gohm, because the leakage of the closed
* switches (about 150 pA) would pull them 150 mV below VCMI. Their hold pole sits near 3 kHz,
* far below the loop's crossover.
VPRB1P a1n s1p dc 0 ac {vinj}
VPRB1N a1p s1n dc 0 ac {vinj} 180
IPRB1P 0 a1n dc 0 ac {iinj}
IPRB1N 0 a1p dc 0 ac {iinj} 180
ICMC1 0 cmc1 dc 0 ac {cmcinj}
ICMO1P 0 o1p dc 0 ac {cmoinj}
ICMO1N 0 o1n dc 0 ac {cmoinj}
RSUM1P s1p vcmi 10meg
RSUM1N s1n vcmi 10meg

* Ci1, 5 pF per side, summing switch and bootstrapped output switch
XSI1P ci1p on s1p 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XCI1P ci1p co1p cap_cmim w=57.68u l=57.68u
XSO1P o1p boost co1p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XSI1N ci1n on s1n 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XCI1N ci1n co1n cap_cmim w=57.68u l=57.68u
XSO1N o1n boost co1n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* Cs1, 1.25 pF per side, from the summing node to VREFN
XST1P ts1p on s1p 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XCS1P ts1p bs1p cap_cmim w=28.82u l=28.82u
XSB1P bs1p on vrefn 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XST1N ts1n on s1n 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XCS1N ts1n bs1n cap_cmim w=28.82u l=28.82u
XSB1N bs1n on vrefn 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* next-stage capacitors Cs2 and Cd2 on each output, a conservative load for this phase
XL21P o1p 0 cap_cmim w=16.28u l=16.28u
XL31P o1p 0 cap_cmim w=11.5u l=11.5u
XL21N o1n 0 cap_cmim w=16.28u l=16.28u
XL31N o1n 0 cap_cmim w=11.5u l=11.5u

* wiring, estimated
CW1SP s1p 0 20f
CW1SN s1n 0 20f
CW1OP o1p 0 40f
CW1ON o1n 0 40f
CW1CP co1p 0 150f
CW1CN co1n 0 150f
CW1TP ts1p 0 10f
CW1TN ts1n 0 10f
CW1BP bs1p 0 45f
CW1BN bs1n 0 45f

* stage 1 in its swap phase: Cs1 off, Cs2 sampling the output
XOTA2 a2p a2n o2p o2n cmc2 vcm ph1 ph2 ph1b ph2b vbp1 vbpc1 vbnc1 vbn1 vdda 0 ota
VPRB2P a2n s2p dc 0 ac {vinj}
VPRB2N a2p s2n dc 0 ac {vinj} 180
IPRB2P 0 a2n dc 0 ac {iinj}
IPRB2N 0 a2p dc 0 ac {iinj} 180
RSUM2P s2p vcmi 10meg
RSUM2N s2n vcmi 10meg

XSI2P ci2p on s2p 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XCI2P ci2p co2p cap_cmim w=57.68u l=57.68u
XSO2P o2p boost co2p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XSI2N ci2n on s2n 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XCI2N ci2n co2n cap_cmim w=57.68u l=57.68u
XSO2N o2n boost co2n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* Cs2 sampling through its bootstrapped switch, top plate on VCMI
XSS2P o2p boost bs2p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XCS2P ts2p bs2p cap_cmim w=16.28u l=16.28u
XTS2P ts2p on vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XSS2N o2n boost bs2n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XCS2N ts2n bs2n cap_cmim w=16.28u l=16.28u
XTS2N ts2n on vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* wiring and the junctions of the open switches, estimated
CW2SP s2p 0 60f
CW2SN s2n 0 60f
CW2OP o2p 0 60f
CW2ON o2n 0 60f
CW2CP co2p 0 150f
CW2CN co2n 0 150f

* stage 2 in its integration phase at its own bias
XOTA3 r3p f3n f3p f3n a3p a3n o3p o3n cmc3 vcm ph1 ph2 ph1b ph2b vbp2 vbpc2 vbnc2 vbn2 vdda 0
+ ota_core
VREG3 r3p f3p dc 0 ac {reginj}
IREG3 0 r3p dc 0 ac {regcur}
VPRB3P a3n s3p dc 0 ac {vinj}
VPRB3N a3p s3n dc 0 ac {vinj} 180
IPRB3P 0 a3n dc 0 ac {iinj}
IPRB3N 0 a3p dc 0 ac {iinj} 180
ICMC3 0 cmc3 dc 0 ac {cmcinj}
ICMO3P 0 o3p dc 0 ac {cmoinj}
ICMO3N 0 o3n dc 0 ac {cmoinj}
RSUM3P s3p vcmi 10meg
RSUM3N s3n vcmi 10meg

* Ci2, 0.8 pF per side
XSI3P ci3p on s3p 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XCI3P ci3p co3p cap_cmim w=23.05u l=23.05u
XSO3P o3p boost co3p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XSI3N ci3n on s3n 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XCI3N ci3n co3n cap_cmim w=23.05u l=23.05u
XSO3N o3n boost co3n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* Cs2 0.4 pF to VCM and Cd2 0.2 pF to VREFN on a shared top plate
XST3P t3p on s3p 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XCS3P t3p bs3p cap_cmim w=16.28u l=16.28u
XSB3P vcm boost bs3p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XCD3P t3p bd3p cap_cmim w=11.5u l=11.5u
XDB3P bd3p on vrefn 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XST3N t3n on s3n 0 sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XCS3N t3n bs3n cap_cmim w=16.28u l=16.28u
XSB3N vcm boost bs3n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XCD3N t3n bd3n cap_cmim w=11.5u l=11.5u
XDB3N bd3n on vrefn 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* comparator input and wiring, estimated
CW3SP s3p 0 10f
CW3SN s3n 0 10f
CW3OP o3p 0 50f
CW3ON o3n 0 50f
CW3CP co3p 0 30f
CW3CN co3n 0 30f

.control
set num_threads=1

* clocked settling of the three common-mode loops
tran 50p 560.8n
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm3 = (v(o3p)+v(o3n))/2
meas tran ocm1 avg cm1 from=537.4n to=560.7n
meas tran ocm2 avg cm2 from=537.4n to=560.7n
meas tran ocm3 avg cm3 from=537.4n to=560.7n
meas tran vcm_clocked_v avg v(vcm) from=537.4n to=560.7n
meas tran cmc1_clocked_v avg v(cmc1) from=537.4n to=560.7n
meas tran cmc2_clocked_v avg v(cmc2) from=537.4n to=560.7n
meas tran cmc3_clocked_v avg v(cmc3) from=537.4n to=560.7n
let error1 = abs(ocm1 - vcm_clocked_v)
let error2 = abs(ocm2 - vcm_clocked_v)
let error3 = abs(ocm3 - vcm_clocked_v)
let ocm_error_mv = 1000*max(error1, max(error2, error3))
print ocm_error_mv

* The AC runs take their operating point from a pseudo-transient of 400 us in 50 ns steps alone.
* Newton's iteration with gmin and source stepping found it on the schematic but not with the
* OTAs extracted. On the schematic the two ways agree within 0.02 mV on every CMC node and
* output. Steps of 1 us left the differential modes up to 115 mV off at ss_hot. Against 1 ms,
* 400 us moved no CMC node or output by more than 0.011 mV at tt and ss_cold, and 200 us moved
* them by up to 0.19 mV. A reset restores the default, so it is set after each one.
* Each AC run has its own reset and pseudo-transient because ac leaves its small-signal solution
* as the next starting point, from which 2 us left the outputs 260 mV off.
* voltage injection, with the forward half of the common-mode loop
alterparam clocks=0
alterparam vinj=1
alterparam cmcinj=1
reset
optran 0 0 0 50n 400u 0
ac dec 40 100k 10g
set vplot = $curplot

* current injection, with the return half of the common-mode loop
alterparam vinj=0
alterparam cmcinj=0
alterparam iinj=1
alterparam cmoinj=1
reset
optran 0 0 0 50n 400u 0
ac dec 40 100k 10g
set iplot = $curplot

* regulator loops, voltage then current injection at the P sense pins
alterparam iinj=0
alterparam cmoinj=0
alterparam reginj=1
reset
optran 0 0 0 50n 400u 0
ac dec 40 100k 10g
set rvplot = $curplot
alterparam reginj=0
alterparam regcur=1
reset
optran 0 0 0 50n 400u 0
ac dec 40 100k 10g
set riplot = $curplot
setplot $iplot

* differential loops, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -({$vplot}.v(s1n) - {$vplot}.v(s1p))/({$vplot}.v(a1p) - {$vplot}.v(a1n))
let ti1 = (i(vprb1n) - i(vprb1p))/(i(vprb1p) - i(vprb1n) - 2)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -({$vplot}.v(s2n) - {$vplot}.v(s2p))/({$vplot}.v(a2p) - {$vplot}.v(a2n))
let ti2 = (i(vprb2n) - i(vprb2p))/(i(vprb2p) - i(vprb2n) - 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -({$vplot}.v(s3n) - {$vplot}.v(s3p))/({$vplot}.v(a3p) - {$vplot}.v(a3n))
let ti3 = (i(vprb3n) - i(vprb3p))/(i(vprb3p) - i(vprb3n) - 2)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)

* common-mode loop broken at CMC: forward from CMC to the output common mode,
* return from the output common mode to CMC
let forward = ({$vplot}.v(o1p) + {$vplot}.v(o1n))/(2*{$vplot}.v(cmc1))
let return = 2*v(cmc1)/(v(o1p) + v(o1n))
let tcm = -forward*return
let forward3 = ({$vplot}.v(o3p) + {$vplot}.v(o3n))/(2*{$vplot}.v(cmc3))
let return3 = 2*v(cmc3)/(v(o3p) + v(o3n))
let tcm3 = -forward3*return3

* regulator loops, T = (Tv Ti - 1)/(Tv + Ti + 2)
let rtv1 = -{$rvplot}.v(f1p)/{$rvplot}.v(r1p)
let rti1 = {$riplot}.i(vreg1)/(1 - {$riplot}.i(vreg1))
let treg1 = (rtv1*rti1 - 1)/(rtv1 + rti1 + 2)
let rtv3 = -{$rvplot}.v(f3p)/{$rvplot}.v(r3p)
let rti3 = {$riplot}.i(vreg3)/(1 - {$riplot}.i(vreg3))
let treg3 = (rtv3*rti3 - 1)/(rtv3 + rti3 + 2)

let t1_db = db(t1)
let t1_deg = 180/pi*ph(t1)
let t2_db = db(t2)
let t2_deg = 180/pi*ph(t2)
let t3_db = db(t3)
let t3_deg = 180/pi*ph(t3)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*ph(tcm)
let tcm3_db = db(tcm3)
let tcm3_deg = 180/pi*ph(tcm3)
let treg1_db = db(treg1)
let treg1_deg = 180/pi*ph(treg1)
let treg3_db = db(treg3)
let treg3_deg = 180/pi*ph(treg3)
meas ac ugf_hz when t1_db=0
meas ac phase1 find t1_deg when t1_db=0
meas ac phase2 find t2_deg when t2_db=0
meas ac phase3 find t3_deg when t3_db=0
meas ac phase_cm find tcm_deg when tcm_db=0
meas ac cm_ugf_hz when tcm_db=0
meas ac phase_cm3 find tcm3_deg when tcm3_db=0
meas ac cm3_ugf_hz when tcm3_db=0
meas ac phase_reg1 find treg1_deg when treg1_db=0
meas ac reg1_ugf_hz when treg1_db=0
meas ac phase_reg3 find treg3_deg when treg3_db=0
meas ac reg3_ugf_hz when treg3_db=0
meas ac loop_gain_1mhz_db find t1_db at=1meg
* A principal phase above zero at the crossover lies past -180 degrees.
let pm_deg = 180 + phase1 - 360*(phase1 gt 0)
let pm_p1_deg = 180 + phase2 - 360*(phase2 gt 0)
let pm_stage2_deg = 180 + phase3 - 360*(phase3 gt 0)
let cm_pm_deg = 180 + phase_cm - 360*(phase_cm gt 0)
let cm_pm_stage2_deg = 180 + phase_cm3 - 360*(phase_cm3 gt 0)
let reg_pm_deg = 180 + phase_reg1 - 360*(phase_reg1 gt 0)
let reg_pm_stage2_deg = 180 + phase_reg3 - 360*(phase_reg3 gt 0)
let ugf_mhz = ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_ugf_stage2_mhz = cm3_ugf_hz/1e6
let reg_ugf_mhz = reg1_ugf_hz/1e6
let reg_ugf_stage2_mhz = reg3_ugf_hz/1e6
print pm_deg pm_p1_deg pm_stage2_deg cm_pm_deg ugf_mhz cm_ugf_mhz
print cm_pm_stage2_deg cm_ugf_stage2_mhz reg_pm_deg reg_ugf_mhz reg_pm_stage2_deg reg_ugf_stage2_mhz
.endc
.end
