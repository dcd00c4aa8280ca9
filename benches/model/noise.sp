model bench: sampled noise of the switched networks, comparator noise and clock edge noise, estimates from .noise

* ngspice's devices are silent in transient, so each clocked noise is estimated from .noise at
* a held operating point. A switch that is on, with the capacitor it charges, integrates to the
* sampled kT/C noise of that capacitor with the switch's own noise in it. The comparator is read
* at the balanced point of its latch with the strobe high, and the clock edge noise as the noise
* of a P1E driver biased at its threshold over the slope of a real P1E edge.

.param common=0.55

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCOMMON common 0 {common}

* stage-1 sampling, one side: the input switch on, its gate where the boost puts it
VIN1 in1_src 0 dc {common} ac 1
RIN1 in1_src in1 200
VGATE1 gate1 0 {common+vdd}
XS1 in1 gate1 plate1 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XC1 plate1 0 cap_cmim w=28.82u l=28.82u

* stage-2 sampling, one side, and its DAC capacitor on VCM
VIN2 in2_src 0 dc {common} ac 1
RIN2 in2_src in2 200
VGATE2 gate2 0 {common+vdd}
XS2 in2 gate2 plate2 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XC2 plate2 0 cap_cmim w=16.28u l=16.28u
VIN3 in3_src 0 dc {common} ac 1
RIN3 in3_src in3 20
XS3 in3 gate2 plate3 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XC3 plate3 0 cap_cmim w=11.5u l=11.5u

* comparator input device with its tail, as in the integration phase, into a 5 kohm load
* The latch has no stable small-signal point with the strobe high, so its noise is taken from
* one device of the input pair, whose noise dominates while the drains integrate.
VREPL repl_src 0 dc {common} ac 1
XREPL repl_drain repl_src repl_tail 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XREPLTAIL repl_tail vdda 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
RREPL vdda repl_drain 5k

* P1E driver at its threshold: the inverter's input tied to its output through 1 Gohm, AC-coupled
XDRIVE edge_in edge_out vddd 0 sg13g2_inv_8
RBIAS edge_out edge_in 1g
CEDGE edge_in edge_ac 1
VEDGE edge_ac 0 dc 0 ac 1
CLOADE edge_out 0 100f

* a real P1E edge for its slope: the kit chain from a 100 ps ramp
VSTEP step_src 0 pwl(0 0 1n 0 1.1n {vddd})
XSTEP1 step_1 step_src vddd 0 sg13g2_inv_4
XSTEP2 step_out step_1 vddd 0 sg13g2_inv_8
CLOADS step_out 0 100f

.control
set num_threads=1

* Each noise run makes two plots, the spectrum and then its integral, so the integrals are
* noise2, noise4 and so on.
* sampled noise, V rms on each capacitor
noise v(plate1) vin1 dec 20 1k 100g
setplot noise2
set stage1_side = "$&onoise_total"
noise v(plate2) vin2 dec 20 1k 100g
setplot noise4
set cs2_side = "$&onoise_total"
noise v(plate3) vin3 dec 20 1k 100g
setplot noise6
set cd2_side = "$&onoise_total"

* Per transfer each side samples once in P1 and once in P2. Stage 2's DAC capacitor is referred
* to stage 2's input through Cs2/Cd2 = 2.
let ktc1_uv = sqrt(2*2)*$stage1_side*1e6
let ktc2_uv = sqrt(2*2*$cs2_side^2 + 2*2*($cd2_side/2)^2)*1e6
echo "ktc1_uv = $&ktc1_uv"
echo "ktc2_uv = $&ktc2_uv"

* comparator: one input device referred to its gate over 1 MHz to 1 GHz, about the inverse of
* twice the drains' integration time, and both devices of the pair
noise v(repl_drain) vrepl dec 20 1meg 1g
setplot noise8
let comparator_noise_uv = sqrt(2)*inoise_total*1e6
echo "comparator_noise_uv = $&comparator_noise_uv"

* edge noise: the driver's output noise at its threshold over the slope of a real edge
noise v(edge_out) vedge dec 20 1meg 100g
setplot noise10
set edge_noise = "$&onoise_total"
tran 1p 3n
meas tran supply find v(vddd) at=1n
let threshold = supply/2
meas tran edge_time when v(step_out)=$&threshold rise=1
let before = edge_time - 5p
let after = edge_time + 5p
meas tran level_before find v(step_out) at=$&before
meas tran level_after find v(step_out) at=$&after
let slope = (level_after - level_before)/10p
let jitter_fs = $edge_noise/abs(slope)*1e15
echo "jitter_fs = $&jitter_fs"
.endc

.end
