model bench: stage-2 sampling, DAC and integrating capacitors, charge into the held summing nodes

* The branches run one P1 then one P2, from the network's own switches, with every select off.
* The integrating capacitors take a differential output step with one select on, as in the
* first stage's trim bench. The summing nodes are held at VCMI throughout, and the charge they
* take is read, so each capacitor comes out with its sign and with the parasitics around it.

* Floating plates between phases get 1 Tohm to ground for the operating point.
.option rshunt=1e12

.param common=0.55 xin=0 dac=0 step=0 sel_a=0 sel_b=0 clocks=1

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* stage-1 outputs, XIN volts differential through 200 ohm per side
VINP inp_src 0 {common+xin/2}
VINN inn_src 0 {common-xin/2}
RINP inp_src v1p 200
RINN inn_src v1n 200
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20
VCMS cm_src 0 {common}
RCM cm_src vcm 20

* OTA outputs, a differential step of STEP volts at 40 ns
VOUTP drivep 0 pwl(0 {common} 40n {common} 41n {common+step/2})
VOUTN driven 0 pwl(0 {common} 40n {common} 41n {common-step/2})
ROUTP drivep outp 20
ROUTN driven outn 20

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
VP1 p1 0 pwl(0 0 2n 0 2.1n {vdd*clocks} 11n {vdd*clocks} 11.1n 0)
VP1B p1b 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd*(1-clocks)} 11n {vdd*(1-clocks)} 11.1n {vdd})
VP1E p1e 0 pwl(0 0 2n 0 2.1n {vdd*clocks} 10.6n {vdd*clocks} 10.7n 0)
VP2 p2 0 pwl(0 0 12n 0 12.1n {vdd*clocks} 22n {vdd*clocks} 22.1n 0)
VP2B p2b 0 pwl(0 {vdd} 12n {vdd} 12.1n {vdd*(1-clocks)} 22n {vdd*(1-clocks)} 22.1n {vdd})
VP2E p2e 0 pwl(0 0 12n 0 12.1n {vdd*clocks} 21.6n {vdd*clocks} 21.7n 0)

* DAC gating as in the clock generator: D in P2 for a high decision, DB for a low one
VD d 0 pwl(0 0 12n 0 12.1n {vdd*dac*clocks} 22n {vdd*dac*clocks} 22.1n 0)
VDN d_n 0 pwl(0 {vdd} 12n {vdd} 12.1n {vdd*(1-dac*clocks)} 22n {vdd*(1-dac*clocks)} 22.1n {vdd})
VDB db 0 pwl(0 0 12n 0 12.1n {vdd*(1-dac)*clocks} 22n {vdd*(1-dac)*clocks} 22.1n 0)
VDBN db_n 0 pwl(0 {vdd} 12n {vdd} 12.1n {vdd*(1-(1-dac)*clocks)} 22n {vdd*(1-(1-dac)*clocks)} 22.1n {vdd})

* selects: a selected capacitor's switches charge their boost capacitors until 1 ns
VLOW low 0 0
VHIGH high 0 {vdd}
VAS as 0 pulse(0 {vdd*sel_a} 1n 100p 100p 1 2)
VASB asb 0 pulse({vdd} {vdd*(1-sel_a)} 1n 100p 100p 1 2)
VBS bs 0 pulse(0 {vdd*sel_b} 1n 100p 100p 1 2)
VBSB bsb 0 pulse({vdd} {vdd*(1-sel_b)} 1n 100p 100p 1 2)

XNET v1p v1n vrefp vrefn vcm vcmi sump sumn outp outn
+ p1 p1b p1e p2 p2b p2e d d_n db db_n as asb low high bs bsb low high vdda 0 stage2_network

.control
set num_threads=1

* branches: input +0.1 V and -0.1 V with a low decision, then a high and a low decision
foreach run 1 2 3 4
  if $run = 1
    alterparam xin = 0.1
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

* integrating capacitors: the charge in the 20 ns after the step less that in the 20 ns before
alterparam clocks = 0
alterparam step = 0.1
foreach run a b
  if $run = a
    alterparam sel_a = 1
    alterparam sel_b = 0
  else
    alterparam sel_a = 0
    alterparam sel_b = 1
  end
  reset
  tran 0.1n 60n 0 1n
  meas tran q0 find v(charge) at=20n
  meas tran q1 find v(charge) at=40n
  meas tran q2 find v(charge) at=60n
  meas tran p1 find v(outp) at=40n
  meas tran p2 find v(outp) at=60n
  meas tran n1 find v(outn) at=40n
  meas tran n2 find v(outn) at=60n
  let reading = -((q2 - q1) - (q1 - q0))*1e3/((p2 - n2) - (p1 - n1))
  set ci2_$run = "$&reading"
end

* signed branch capacitances in fF
* A positive stage-1 output raises stage 2's output and a high decision lowers it in the plan's
* equation (G2 v1 - 0.25 y), so both readings are signed to come out positive there.
let cs2 = ($charge_1 - $charge_2)*1e3/0.2
let cd2 = ($charge_4 - $charge_3)*1e3/(2*0.6)
echo "cs2_ff = $&cs2"
echo "cd2_ff = $&cd2"
echo "ci2a_ff = $ci2_a"
echo "ci2b_ff = $ci2_b"
.endc

.end
