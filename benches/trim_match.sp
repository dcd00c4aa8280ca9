savquad trim array and integrating capacitor match, stage-1 network at 1 kHz
* Capacitance is read as the differential charge transfer from the outputs to the summing
* nodes, through the network's own select and trim switches, so switch parasitics count.

.param common=0.55 frequency=1k

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
XBIAS ibias vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vcmi vdda 0 bias_mirror

* outputs driven differentially through the OTA's output impedance stand-in
VOUTP drivep 0 dc {common} ac 0.5
VOUTN driven 0 dc {common} ac 0.5 180
ROUTP drivep outp 20
ROUTN driven outn 20

* summing nodes held at VCMI, with their currents sensed
ESUMP holdp 0 vcmi 0 1
ESUMN holdn 0 vcmi 0 1
RSUMP holdp sensep 20
RSUMN holdn sensen 20
VSUMP sensep sump 0
VSUMN sensen sumn 0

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

* selects, all off until the control block turns one on
VAS as 0 0
VASB asb 0 {vdd}
VBS bs 0 0
VBSB bsb 0 {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0

XNET vcm vcm vrefp vrefn vcmi sump sumn outp outn
+ low high low low high low low high low high as asb low high bs bsb low high
+ trim0 trim1 trim2 trim3 trim4 vdda 0 stage1_network

.control
op
let supply = v(vdda)
set supply = "$&supply"

* capacitor A, straight
* $& keeps six digits, so every B reading is kept as its difference from CiA's reading.
alter vas dc = $supply
alter vasb dc = 0
ac lin 1 1k 1k
let capacitance = abs(imag(i(vsump) - i(vsumn)))/(2*pi*1e3)*1e15
set cia = "$&capacitance"
alter vas dc = 0
alter vasb dc = $supply

* capacitor B, trim off
alter vbs dc = $supply
alter vbsb dc = 0
ac lin 1 1k 1k
let delta = abs(imag(i(vsump) - i(vsumn)))/(2*pi*1e3)*1e15 - $cia
set delta_off = "$&delta"

* capacitor B, one bit at a time
foreach bit 0 1 2 3 4
  alter vt$bit dc = $supply
  ac lin 1 1k 1k
  let delta = abs(imag(i(vsump) - i(vsumn)))/(2*pi*1e3)*1e15 - $cia
  set delta_$bit = "$&delta"
  alter vt$bit dc = 0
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
