savquad trim array and integrating capacitor match, stage-1 network
* Capacitance is read as the differential charge transfer from the outputs to the summing
* nodes, through the network's own select and trim switches, so switch parasitics count.
* It is a transient, not an AC run: the output-side selects are bootstrapped, and at a DC
* operating point their gates sit where leakage leaves them (0.98 V, 0.43 V over the source,
* at ss_cold_1v32), which put hundreds of kilohms in series and read CiA as 847 fF at ss_cold.
* Each select is therefore switched on from its charge phase as in the network, and a 1 kHz
* reading is avoided too: at ff_hot_1v08 an off trim switch leaks enough to carry part of its
* bit at 1 kHz, while a step settles in nanoseconds, as in the integration phase.

.param common=0.55 step=0.1 sel_a=0 sel_b=0 t0=0 t1=0 t2=0 t3=0 t4=0

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* outputs driven differentially through the OTA's output impedance stand-in
* a differential step of STEP volts at 40 ns, in 1 ns
VOUTP drivep 0 pwl(0 {common} 40n {common} 41n {common+step/2})
VOUTN driven 0 pwl(0 {common} 40n {common} 41n {common-step/2})
ROUTP drivep outp 20
ROUTN driven outn 20

* summing nodes held at VCMI, with their currents sensed
ESUMP holdp 0 vcmi 0 1
ESUMN holdn 0 vcmi 0 1
RSUMP holdp sensep 20
RSUMN holdn sensen 20
VSUMP sensep sump 0
VSUMN sensen sumn 0

* charge into the summing nodes, P less N, integrated on 1 pF: 1 V is 1 pC
* The integrator shares the run's time steps and method, so it holds exactly the charge that
* the network's capacitors took; 1 Gohm only defines its operating point (1 ms).
FQP 0 charge vsump 1
FQN charge 0 vsumn 1
CQ charge 0 1p
RQ charge 0 1g

* input side idle
VCMS cm_src 0 {common}
RCM cm_src vcm 20
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20

* phases and DAC off
VLOW low 0 0
VHIGH high 0 {vdd}

* selects: a selected capacitor's switches charge their boost capacitors until 1 ns and are
* on from then; trim bits are static levels
VAS as 0 pulse(0 {vdd*sel_a} 1n 100p 100p 1 2)
VASB asb 0 pulse({vdd} {vdd*(1-sel_a)} 1n 100p 100p 1 2)
VBS bs 0 pulse(0 {vdd*sel_b} 1n 100p 100p 1 2)
VBSB bsb 0 pulse({vdd} {vdd*(1-sel_b)} 1n 100p 100p 1 2)
VT0 trim0 0 {vdd*t0}
VT1 trim1 0 {vdd*t1}
VT2 trim2 0 {vdd*t2}
VT3 trim3 0 {vdd*t3}
VT4 trim4 0 {vdd*t4}

XNET vcm vcm vrefp vrefn vcmi sump sumn outp outn
+ low high low low high low low high low high as asb low high bs bsb low high
+ trim0 trim1 trim2 trim3 trim4 vdda 0 stage1_network

* Every operating point here fails Newton, both gmin steppings and source stepping on the floating
* boost plates, and ends in ngspice's transient op, so the three are skipped. The bits moved by
* under 0.006 fF at tt, ss_cold and the first mismatch sample.
.option noopiter gminsteps=0 srcsteps=0

.control
set num_threads=1

* Runs: -2 is CiA, -1 CiB with the trim off, 0 to 4 CiB with that one bit on. Each reading is
* the charge taken in the 20 ns after the step less that taken in the 20 ns before it, so a
* steady leakage current drops out, over the plates' own differential step, in fF.
* $& keeps six digits, so every B reading is kept as its difference from CiA's reading.
foreach run -2 -1 0 1 2 3 4
  if $run = -2
    alterparam sel_a=1
  else
    alterparam sel_a=0
    alterparam sel_b=1
  end
  if $run >= 0
    alterparam t$run=1
  end
  reset
  tran 0.1n 60n 0 1n
  let tend = time[length(time)-1]
  meas tran q0 find v(charge) at=20n
  meas tran q1 find v(charge) at=40n
  meas tran q2 find v(charge) at=60n
  meas tran p1 find v(outp) at=40n
  meas tran p2 find v(outp) at=60n
  meas tran n1 find v(outn) at=40n
  meas tran n2 find v(outn) at=60n
  let reading = -((q2 - q1) - (q1 - q0))*1e3/((p2 - n2) - (p1 - n1))
  if tend < 59.9e-9
    echo "trim_match: run $run stopped early"
    let reading = 1e9
  end
  if $run = -2
    set cia = "$&reading"
  else
    let delta = reading - $cia
    if $run = -1
      set delta_off = "$&delta"
    else
      set delta_$run = "$&delta"
      alterparam t$run=0
    end
  end
end

* figures in fF and percent
let bit0 = ($delta_0) - ($delta_off)
let bit1 = ($delta_1) - ($delta_off)
let bit2 = ($delta_2) - ($delta_off)
let bit3 = ($delta_3) - ($delta_off)
let bit4 = ($delta_4) - ($delta_off)
let unit = (bit0 + bit1 + bit2 + bit3 + bit4)/31
let worst = abs(bit0/unit - 1)
if abs(bit1/(2*unit) - 1) > worst
  let worst = abs(bit1/(2*unit) - 1)
end
if abs(bit2/(4*unit) - 1) > worst
  let worst = abs(bit2/(4*unit) - 1)
end
if abs(bit3/(8*unit) - 1) > worst
  let worst = abs(bit3/(8*unit) - 1)
end
if abs(bit4/(16*unit) - 1) > worst
  let worst = abs(bit4/(16*unit) - 1)
end
let bit_error = worst*100
let cia_ff = $cia
let cib_mid_ff = $cia + ($delta_4)
let cab_mismatch = ($delta_4)/$cia*100
let half_range = 16*unit/$cia*100
echo "cia_ff = $&cia_ff"
echo "cib_mid_ff = $&cib_mid_ff"
echo "unit_ff = $&unit"
echo "bit0_ff = $&bit0"
echo "bit1_ff = $&bit1"
echo "bit2_ff = $&bit2"
echo "bit3_ff = $&bit3"
echo "bit4_ff = $&bit4"
echo "bit_ratio_error_pct = $&bit_error"
echo "cab_mismatch_pct = $&cab_mismatch"
echo "trim_half_range_pct = $&half_range"
.endc

.end
