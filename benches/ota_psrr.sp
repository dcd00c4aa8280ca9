ota_psrr: OTA differential PSRR at 10.7 MHz, CMC held at its clocked value

* The open refresh capacitors float at DC, so every node gets 1 Tohm to ground.
.option rshunt=1e12

.param period=23.364n half={period/2} gap=0.4n edge=100p
.param clocks=1 ocm_target=0.55 stimulus=1 ripple=0

* supplies and bias
VDDA vdda 0 dc {vdd} ac {ripple}
VDDD vddd 0 {vddd}
IBIAS vdda ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* common mode through its 20 ohm source and the macro's decoupling
VCM vcm_source 0 0.55
RCM vcm_source vcm 20
XDCM vcm 0 cap_cmim w=60u l=60u

* phases, held low once clocks=0
VPH1 ph1 0 pulse(0 {vddd*clocks} {gap} {edge} {edge} {half-2*gap-edge} {period})
VPH1B ph1b 0 pulse({vddd} {vddd*(1-clocks)} {gap} {edge} {edge} {half-2*gap-edge} {period})
VPH2 ph2 0 pulse(0 {vddd*clocks} {half+gap} {edge} {edge} {half-2*gap-edge} {period})
VPH2B ph2b 0 pulse({vddd} {vddd*(1-clocks)} {half+gap} {edge} {edge} {half-2*gap-edge} {period})

* OTA, inputs held at VCMI through 1 Gohm, stimulus through 1 F
* The holds also null the mismatch offset at DC, which would rail the open-loop outputs.
XOTA inp inn outp outn cmc vcm ph1 ph2 ph1b ph2b vbp1 vbpc1 vbnc1 vbn1 vdda 0 ota
RINP inp holdp 1g
RINN inn holdn 1g
BHOLDP holdp 0 v=v(vcmi)-(v(outp)-v(outn))/2
BHOLDN holdn 0 v=v(vcmi)+(v(outp)-v(outn))/2
CINP inp stimp 1
CINN inn stimn 1
VSTIMP stimp 0 dc 0 ac {stimulus/2}
VSTIMN stimn 0 dc 0 ac {stimulus/2} 180

* CMC hold
* The output common mode moves about 1000 times as much as CMC, and pA leakage shifts CMC by
* tens of mV across 1 Gohm, so a fixed hold would rail the outputs. The hold behind the
* 1 Gohm therefore trims itself at DC until the output common mode equals the clocked one.
RCMC cmc hold 1g
BHOLD hold 0 v=v(vbn1)+100*((v(outp)+v(outn))/2-{ocm_target})

* stage-1 load per side: Ci1 in series with Cs1, then Cs2
XCIP outp midp cap_cmim w=57.68u l=57.68u
XCSP midp 0 cap_cmim w=28.82u l=28.82u
RMIDP midp vcmi 1g
XC2P outp 0 cap_cmim w=16.28u l=16.28u
XCIN outn midn cap_cmim w=57.68u l=57.68u
XCSN midn 0 cap_cmim w=28.82u l=28.82u
RMIDN midn vcmi 1g
XC2N outn 0 cap_cmim w=16.28u l=16.28u

* wiring, estimated
CWP outp 0 40f
CWN outn 0 40f

.control
set num_threads=1

* clocked settling, then the mean over the last cycle
* Steps of up to 1 ns in place of 50 ps left gain and PSRR within 0.005 dB, because the clock
* edges are breakpoints and the error control still resolves them.
tran 50p 560.8n 0 1n
let ocm = (v(outp)+v(outn))/2
meas tran cmc_clocked_v avg v(cmc) from=537.4n to=560.7n
meas tran ocm_clocked_v avg ocm from=537.4n to=560.7n
meas tran vcm_clocked_v avg v(vcm) from=537.4n to=560.7n
let ocm_error_mv = abs(ocm_clocked_v - vcm_clocked_v)*1000
print ocm_error_mv

* clocks stopped with every CMFB switch open, CMC held
alterparam clocks=0
alterparam ocm_target=$&ocm_clocked_v
reset
op
let cmc_op_v = v(cmc)
let ocm_op_v = (v(outp)+v(outn))/2
print cmc_op_v ocm_op_v

* differential gain, then the gain from a VDDA ripple
ac dec 20 1meg 100meg
let gain_db = db(v(outp)-v(outn))
meas ac signal_gain_db find gain_db at=10.7meg
set signal = $&signal_gain_db

alterparam stimulus=0
alterparam ripple=1
reset
ac dec 20 1meg 100meg
let supply_gain_db = db(v(outp)-v(outn))
meas ac ripple_gain_db find supply_gain_db at=10.7meg
let psrr_db = $signal - ripple_gain_db
print psrr_db
.endc
.end
