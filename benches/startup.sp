savquad start-up from a supply ramp
* Both integrators, bias, bootstraps, clock generator and sequencer from a 200 ns ramp of both
* supplies, with the clock running; the common modes are written out for startup_post.py.
.include "../spice/integrator1.spice"
.include "../spice/integrator2.spice"
.param period=23.364n start=5n

VDDA vdda 0 PWL(0 0 200n {vdd})
VDDD vddd 0 PWL(0 0 200n {vddd})
VREFP refp_src 0 PWL(0 0 200n 0.85)
RREFP refp_src vrefp 20
VREFN refn_src 0 PWL(0 0 200n 0.25)
RREFN refn_src vrefn 20
VCMS cm_src 0 PWL(0 0 200n 0.55)
RCM cm_src vcm 20
IBIAS 0 ibias PWL(0 0 200n 10u)
XDRP vrefp 0 cap_cmim w=60u l=60u
XDRN vrefn 0 cap_cmim w=60u l=60u
XDRC vcm 0 cap_cmim w=60u l=60u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

RINP vcm inp 200
RINN vcm inn 200

VCLK clk_src 0 PULSE(0 {vddd} {start} 100p 100p {period/2-100p} {period})
XBCLK clk clk_src vddd 0 sg13g2_buf_4
* Reset is released in cycle 32, as in the modulator bench, once the bias lines have settled
* at ss_cold. Released earlier, the loop starts with unbiased OTAs.
VRST rst_src 0 PWL(0 0 {start+31.75*period} 0 {start+31.75*period+100p} {vddd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_1

XCLK clk sel pa_pol pb_pol y rst_n p1 p1b p1e p2 p2b p2e strobe d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb a2s a2sb a2x a2xb b2s b2sb b2x b2xb vddd 0 clock_generator_events
XSEQ p1 rst_n comp sel pa_pol pb_pol y vddd 0 sequencer_events

VT4 trim4 0 PWL(0 0 200n {vdd})
VT0 trim0 0 0

XI1 inp inn vrefp vrefn vcm vcmi v1p v1n cmc1 p1 p1b p1e p2 p2b p2e d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb trim0 trim0 trim0 trim0 trim4 vbp1 vbpc1 vbnc1 vbn1 vdda 0 integrator1
XI2 v1p v1n vrefp vrefn vcm vcmi v2p v2n cmc2 p1 p1b p1e p2 p2b p2e d d_n db db_n
+ a2s a2sb a2x a2xb b2s b2sb b2x b2xb vbp2 vbpc2 vbnc2 vbn2 vdda 0 integrator2
XCMP v2n v2p strobe comp comp_b vdda 0 comparator

.option klu

.control
* 20 mV is judged, so trapezoidal steps at reltol=1e-3 and a truncation tolerance of 15 serve, as
* in the modulator bench. The XSPICE logic would otherwise drop that tolerance to 1.
option method=trap reltol=1e-3 trtol=15
set xtrtol=15
save v(v1p) v(v1n) v(v2p) v(v2n) v(xi1.sump) v(xi1.sumn) v(xi2.sump) v(xi2.sumn)
tran 0.1n 2341.4n 0 0.5n uic
let cm1 = (v(v1p) + v(v1n)) / 2
let cm2 = (v(v2p) + v(v2n)) / 2
let sum1 = (v(xi1.sump) + v(xi1.sumn)) / 2
let sum2 = (v(xi2.sump) + v(xi2.sumn)) / 2
linearize cm1 cm2 sum1 sum2
wrdata startup.txt cm1 cm2 sum1 sum2
.endc
.end
