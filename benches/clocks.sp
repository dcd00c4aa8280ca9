* savquad clock generator: phase order, non-overlap, select timing and power

.param tclk = 23.364n
.param duty = 0.5
.param trf = 100p

* Supplies, the sequencer on its own so that power covers the generator alone
* Both ramp up from zero because the flip-flops leave the operating point without a unique
* solution, and at ss_cold no stepping method finds one. Reset then clears every register.
VDDD vddd 0 PWL(0 0 0.5n {vddd})
VDDL vddl 0 PWL(0 0 0.5n {vddd})

* Clock, reset and comparator data
VCLK clk_src 0 PULSE(0 {vddd} 1n {trf} {trf} {duty*tclk - trf} {tclk})
RCLK clk_src clk 100
VRST rst_src 0 PWL(0 0 {2.75*tclk} 0 {2.75*tclk + trf} {vddd})
RRST rst_src rst_n 1k
VCOMP comp_src 0 PULSE(0 {vddd} {tclk + 2n} {trf} {trf} {2*tclk} {3*tclk})
RCOMP comp_src comp 1k

Xsequencer p1 rst_n comp sel pa_pol pb_pol y vddl 0 sequencer
Xclocks clk sel pa_pol pb_pol y rst_n p1 p1b p1e p2 p2b p2e strobe d d_n db db_n
+ a1s a1sb a1x a1xb b1s b1sb b1x b1xb a2s a2sb a2x a2xb b2s b2sb b2x b2xb vddd 0 clock_generator

* Estimated switch and wire loads
CP1 p1 0 0.5p
CP1B p1b 0 0.5p
CP2 p2 0 0.4p
CP2B p2b 0 0.4p
CP1E p1e 0 0.3p
CP2E p2e 0 0.3p
CSTROBE strobe 0 30f
CD d 0 0.1p
CDN d_n 0 0.1p
CDB db 0 0.1p
CDBN db_n 0 0.1p
CA1S a1s 0 0.15p
CA1SB a1sb 0 0.15p
CA1X a1x 0 0.15p
CA1XB a1xb 0 0.15p
CB1S b1s 0 0.15p
CB1SB b1sb 0 0.15p
CB1X b1x 0 0.15p
CB1XB b1xb 0 0.15p
CA2S a2s 0 0.15p
CA2SB a2sb 0 0.15p
CA2X a2x 0 0.15p
CA2XB a2xb 0 0.15p
CB2S b2s 0 0.15p
CB2SB b2sb 0 0.15p
CB2X b2x 0 0.15p
CB2XB b2xb 0 0.15p

.control
save clk p1 p1b p1e p2 p2b p2e strobe y d db a1s a1x b1s b1x a2s a2x b2s b2x vddd vddd#branch vddl#branch
* Keep the default 10 ps largest step. At 15 to 100 ps the stage-2 select delay, which runs
* through eight delay cells, moved by 2 to 3.6 ps at tt.
tran 10p 285n

* Thresholds and clock period from the waveforms
meas tran supply find v(vddd) at=1n
let half = supply / 2
meas tran first_rise when v(clk)=$&half rise=1
meas tran second_rise when v(clk)=$&half rise=2
let period = second_rise - first_rise

* Overlap waveforms: the higher select of each capacitor, the lower one of each pair
let a1 = (v(a1s) + v(a1x) + abs(v(a1s) - v(a1x))) / 2
let b1 = (v(b1s) + v(b1x) + abs(v(b1s) - v(b1x))) / 2
let a2 = (v(a2s) + v(a2x) + abs(v(a2s) - v(a2x))) / 2
let b2 = (v(b2s) + v(b2x) + abs(v(b2s) - v(b2x))) / 2
let m1 = (v(a1s) + v(a1x) - abs(v(a1s) - v(a1x))) / 2
let m2 = (v(b1s) + v(b1x) - abs(v(b1s) - v(b1x))) / 2
let m3 = (a1 + b1 - abs(a1 - b1)) / 2
let w1 = (m1 + m2 + abs(m1 - m2)) / 2
let over1 = (w1 + m3 + abs(w1 - m3)) / 2
let m1 = (v(a2s) + v(a2x) - abs(v(a2s) - v(a2x))) / 2
let m2 = (v(b2s) + v(b2x) - abs(v(b2s) - v(b2x))) / 2
let m3 = (a2 + b2 - abs(a2 - b2)) / 2
let w2 = (m1 + m2 + abs(m1 - m2)) / 2
let over2 = (w2 + m3 + abs(w2 - m3)) / 2
let m1 = (v(d) + v(p1) - abs(v(d) - v(p1))) / 2
let m2 = (v(db) + v(p1) - abs(v(db) - v(p1))) / 2
let dac_p1 = (m1 + m2 + abs(m1 - m2)) / 2

* Cycles 4 to 11 are measured, two whole polarity sequences after reset
let order_ok = 1
let gap21 = 1
let gap12 = 1
let sel2_delay = 1
let overlap = 0
let even_delay = 0
let odd_delay = 0
let k = 4
let previous_p1_fall = 0
while k < 12
  let window = first_rise + (k - 1) * period - 1e-9
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&window
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
  meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&clk_rise
  meas tran p2_fall when v(p2)=$&half fall=1 td=$&clk_rise
  meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&clk_rise
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&clk_rise
  meas tran p1e_rise when v(p1e)=$&half rise=1 td=$&clk_rise
  meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&clk_fall
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&clk_fall
  meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&clk_fall
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&clk_fall
  meas tran p2e_rise when v(p2e)=$&half rise=1 td=$&clk_fall
  meas tran a2_edge when a2=$&half cross=1 td=$&strobe_rise
  meas tran b2_edge when b2=$&half cross=1 td=$&strobe_rise

  if p2e_fall > p2_fall
    let order_ok = 0
  end
  if p2_fall > strobe_rise
    let order_ok = 0
  end
  if strobe_rise > p1_rise
    let order_ok = 0
  end
  if strobe_rise > p1e_rise
    let order_ok = 0
  end
  if p1e_fall > p1_fall
    let order_ok = 0
  end
  if p1_fall > strobe_fall
    let order_ok = 0
  end
  if strobe_fall > p2_rise
    let order_ok = 0
  end
  if strobe_fall > p2e_rise
    let order_ok = 0
  end

  * Selects and DAC data still from P1 falling of the last cycle until P1 rises
  if k > 4
    meas tran y_high max v(y) from=$&previous_p1_fall to=$&p1_rise
    meas tran y_low min v(y) from=$&previous_p1_fall to=$&p1_rise
    meas tran a1_high max a1 from=$&previous_p1_fall to=$&p1_rise
    meas tran a1_low min a1 from=$&previous_p1_fall to=$&p1_rise
    meas tran b1_high max b1 from=$&previous_p1_fall to=$&p1_rise
    meas tran b1_low min b1 from=$&previous_p1_fall to=$&p1_rise
    if y_high - y_low > half
      let order_ok = 0
    end
    if a1_high - a1_low > half
      let order_ok = 0
    end
    if b1_high - b1_low > half
      let order_ok = 0
    end
  end
  let previous_p1_fall = p1_fall

  let gap = p1_rise - p2_fall
  if gap < gap21
    let gap21 = gap
  end
  let gap = p1e_rise - p2_fall
  if gap < gap21
    let gap21 = gap
  end
  let gap = p2_rise - p1_fall
  if gap < gap12
    let gap12 = gap
  end
  let gap = p2e_rise - p1_fall
  if gap < gap12
    let gap12 = gap
  end

  let delay = a2_edge - strobe_rise
  if b2_edge - strobe_rise < delay
    let delay = b2_edge - strobe_rise
  end
  if delay < sel2_delay
    let sel2_delay = delay
  end

  if k % 2 = 0
    let even_delay = even_delay + (p1e_fall - clk_fall) / 4
  else
    let odd_delay = odd_delay + (p1e_fall - clk_fall) / 4
  end

  * Longest overlap in this cycle, measured only where one exists
  let cycle_end = clk_rise + period
  meas tran over1_peak max over1 from=$&clk_rise to=$&cycle_end
  meas tran over2_peak max over2 from=$&clk_rise to=$&cycle_end
  if over1_peak > half
    meas tran over_start when over1=$&half rise=1 td=$&clk_rise
    meas tran over_end when over1=$&half fall=1 td=$&over_start
    if over_end - over_start > overlap
      let overlap = over_end - over_start
    end
  end
  if over2_peak > half
    meas tran over_start when over2=$&half rise=1 td=$&clk_rise
    meas tran over_end when over2=$&half fall=1 td=$&over_start
    if over_end - over_start > overlap
      let overlap = over_end - over_start
    end
  end

  let k = k + 1
end

* DAC switches only while P1 is low
let stop = first_rise + 11 * period
meas tran dac_p1_peak max dac_p1 from=$&first_rise to=$&stop
if dac_p1_peak > half
  let order_ok = 0
end

* Power over the eight measured cycles
let start = first_rise + 3 * period
meas tran supply_current avg vddd#branch from=$&start to=$&stop
meas tran logic_current avg vddl#branch from=$&start to=$&stop

let gap_p2_p1_ns = gap21 * 1e9
let gap_p1_p2_ns = gap12 * 1e9
let sel2_after_strobe_ns = sel2_delay * 1e9
let overlap_ns = overlap * 1e9
let skew_even_odd_ps = abs(even_delay - odd_delay) * 1e12
let power_uw = -supply_current * supply * 1e6
let logic_power_uw = -logic_current * supply * 1e6
print order_ok gap_p2_p1_ns gap_p1_p2_ns sel2_after_strobe_ns overlap_ns skew_even_odd_ps power_uw logic_power_uw
.endc
.end
