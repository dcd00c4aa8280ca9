model bench: stage-1 input and DAC branches, charge into the held summing nodes

* One P1 then one P2, from the network's own switches. The summing nodes are held at VCMI and
* the charge they take during P2 is read, so Cs1 comes out with its sign and with every switch
* and plate parasitic that the network carries.

* Floating plates between phases get 1 Tohm to ground for the operating point.
.option rshunt=1e12
* Unlike the trim bench, the operating point keeps ngspice's full sequence: the floating plates
* start from where it leaves them, and going straight to the transient op moved Cs1 by 0.6 fF.

.param common=0.55 xin=0 dac=0

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* input, XIN volts differential through 200 ohm per side
VINP inp_src 0 {common+xin/2}
VINN inn_src 0 {common-xin/2}
RINP inp_src inp 200
RINN inn_src inn 200
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20
VOUT out_src 0 {common}
ROUTP out_src outp 20
ROUTN out_src outn 20

* summing nodes held at VCMI, charge integrated on 1 pF (1 V is 1 pC)
ESUMP holdp 0 vcmi 0 1
ESUMN holdn 0 vcmi 0 1
RSUMP holdp sensep 20
RSUMN holdn sensen 20
VSUMP sensep sump 0
VSUMN sensen sumn 0
FQP 0 charge vsump 1
FQN charge 0 vsumn 1
CQ charge 0 1p
RQ charge 0 1g

* phases: P1 from 2 to 11 ns, P2 from 12 to 22 ns, early phases 0.4 ns ahead
VP1 p1 0 pwl(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0)
VP1B p1b 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 11n 0 11.1n {vdd})
VP1E p1e 0 pwl(0 0 2n 0 2.1n {vdd} 10.6n {vdd} 10.7n 0)
VP2 p2 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
VP2B p2b 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
VP2E p2e 0 pwl(0 0 12n 0 12.1n {vdd} 21.6n {vdd} 21.7n 0)

* DAC gating as in the clock generator: D in P2 for a high decision, DB for a low one
VD d 0 pwl(0 0 12n 0 12.1n {vdd*dac} 22n {vdd*dac} 22.1n 0)
VDN d_n 0 pwl(0 {vdd} 12n {vdd} 12.1n {vdd*(1-dac)} 22n {vdd*(1-dac)} 22.1n {vdd})
VDB db 0 pwl(0 0 12n 0 12.1n {vdd*(1-dac)} 22n {vdd*(1-dac)} 22.1n 0)
VDBN db_n 0 pwl(0 {vdd} 12n {vdd} 12.1n {vdd*dac} 22n {vdd*dac} 22.1n {vdd})

* integrating capacitors and trim off
VLOW low 0 0
VHIGH high 0 {vdd}
XNET inp inn vrefp vrefn vcmi sump sumn outp outn
+ p1 p1b p1e p2 p2b p2e d d_n db db_n low high low high low high low high
+ low low low low low vdda 0 stage1_network

.control
set num_threads=1

* runs: input +0.1 V and -0.1 V with a low decision, then a high and a low decision at zero input
foreach run 1 2 3 4
  if $run = 1
    alterparam xin = 0.1
    alterparam dac = 0
  end
  if $run = 2
    alterparam xin = -0.1
  end
  if $run = 3
    alterparam xin = 0
    alterparam dac = 1
  end
  if $run = 4
    alterparam dac = 0
  end
  reset
  tran 20p 24n 0 0.2n
  meas tran q_before find v(charge) at=11.5n
  meas tran q_after find v(charge) at=23.5n
  let delta = q_after - q_before
  set charge_$run = "$&delta"
end

* signed branch capacitance in fF: charge in pC over the differential step in V
* A positive input and a low decision both raise the integrator's output in the plan's
* equation (G1 (x - y)), so both readings are signed to come out positive there.
let cs1_input = ($charge_1 - $charge_2)*1e3/0.2
let cs1_dac = ($charge_4 - $charge_3)*1e3/(2*0.6)
echo "cs1_input_ff = $&cs1_input"
echo "cs1_dac_ff = $&cs1_dac"
.endc

.end
