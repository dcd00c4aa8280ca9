savquad one-cycle sign tests of every loop branch
* The loop runs closed with the input held at +0.1 V and then -0.1 V. sign_post.py fits each cycle's
* steps after start-up: stage 1 to G1 (x - y), stage 2 to G2 v1 - 0.25 y, and the comparator to
* the sign of stage 2 at the end of P2.
.include "../spice/integrator1.spice"
.include "../spice/integrator2.spice"
.param vdd=1.2 vddd=1.2 period=23.364n start=5n xin=0.1

* supplies, references, bias
VDDA vdda 0 PWL(0 0 10n {vdd})
VDDD vddd 0 PWL(0 0 10n {vddd})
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

* differential input through 200 ohm per side
VINP inp_src 0 {0.55+xin/2}
VINN inn_src 0 {0.55-xin/2}
RINP inp_src inp 200
RINN inn_src inn 200

* clock, reset and decisions through kit buffers
VCLK clk_src 0 PULSE(0 {vddd} {start} 100p 100p {period/2-100p} {period})
XBCLK clk clk_src vddd 0 sg13g2_buf_4
VRST rst_src 0 PWL(0 0 {start+20.75*period} 0 {start+20.75*period+100p} {vddd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_1

XCLK clk sel pa_pol pb_pol y rst_n p1 p1b p1e p2 p2b p2e strobe d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb a2s a2sb a2x a2xb b2s b2sb b2x b2xb vddd 0 clock_generator_events
XSEQ p1 rst_n comp sel pa_pol pb_pol y vddd 0 sequencer_events

VT4 trim4 0 PWL(0 0 10n {vdd})
VT0 trim0 0 0

XI1 inp inn vrefp vrefn vcm vcmi v1p v1n cmc1 p1 p1b p1e p2 p2b p2e d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb trim0 trim0 trim0 trim0 trim4 vbp1 vbpc1 vbnc1 vbn1 vdda 0 integrator1
XI2 v1p v1n vrefp vrefn vcm vcmi v2p v2n cmc2 p1 p1b p1e p2 p2b p2e d d_n db db_n
+ a2s a2sb a2x a2xb b2s b2sb b2x b2xb vbp2 vbpc2 vbnc2 vbn2 vdda 0 integrator2
XCMP v2n v2p strobe comp comp_b vdda 0 comparator

.option klu

.control
* The XSPICE logic would otherwise drop the truncation tolerance to 1. ngspice's reset restores
* the deck's options, so the run's own are set after each one.
set xtrtol=15
save v(v1p) v(v1n) v(v2p) v(v2n) v(y) v(comp)
* input +0.1 V, then -0.1 V
alterparam xin = 0.1
reset
option method=trap reltol=1e-3 trtol=15
tran 0.1n 940n 0 0.5n uic
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
linearize v1 v2 v(y) v(comp)
wrdata sign_positive.txt v1 v2 v(y) v(comp)
destroy all
alterparam xin = -0.1
reset
option method=trap reltol=1e-3 trtol=15
tran 0.1n 940n 0 0.5n uic
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
linearize v1 v2 v(y) v(comp)
wrdata sign_negative.txt v1 v2 v(y) v(comp)
.endc

.end
