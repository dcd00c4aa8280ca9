comparator decision time, hold, kickback and power from the stage-2 output impedance

.param period=23.364n first=5n common=0.55

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* strobe
VCLK clk 0 pulse(0 {vddd} {first} 100p 100p {period/2-100p} {period})

* stage-2 outputs
* The input is -10 mV for the first decision and +1 mV for the measured one, and each
* level moves 2 ns after its strobe, the last one by 100 mV against the decision.
VSOURCEP levelp 0 pwl(0 {common-5m} {first+2n} {common-5m} {first+2.1n} {common+0.5m}
+ {first+period+2n} {common+0.5m} {first+period+2.1n} {common-49.5m})
VSOURCEN leveln 0 pwl(0 {common+5m} {first+2n} {common+5m} {first+2.1n} {common-0.5m}
+ {first+period+2n} {common-0.5m} {first+period+2.1n} {common+49.5m})
* shifts for the offset search, zero for every figure before it
VSHIFTP sourcep levelp 0
VSHIFTN sourcen leveln 0
RSTAGEP sourcep inp 2k
RSTAGEN sourcen inn 2k
CSTAGEP inp 0 0.9p
CSTAGEN inn 0 0.9p

XDUT inp inn clk outp outn vdda 0 comparator

* flip-flop inputs as load
XLOADP capturep capturep_n 0 outp vddd vddd 0 sg13g2_dfrbp_1
XLOADN capturen capturen_n 0 outn vddd vddd 0 sg13g2_dfrbp_1

* input threshold replica at 100 nA per square
IREPLICA 0 replica 1u
XREPLICA replica replica 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

.control
* A 5 ps largest step moved the decision time by 0.5 ps at most (0.14% at ff_cold) from 2 ps.
* At 10 ps it moved by 3.3 ps (1%).
tran 2p 52n 0 5p
let period = 23.364e-9
let first = 5e-9
let strobe2 = first + period
let strobe3 = first + 2*period
meas tran supply avg v(vdda) from=1e-9 to=2e-9
let threshold = supply/2
let high = 0.9*supply
let low = 0.1*supply

* decision time of the measured cycle
meas tran clk_rise when v(clk)=$&threshold rise=2
* A mismatch sample whose offset exceeds the 1 mV input decides the other way, so out_rise
* stays at zero there and no decision time is printed.
let out_rise = 0
meas tran out_rise when v(outp)=$&threshold rise=1 from=$&strobe2
if out_rise > 0
  let t_decide = (out_rise - clk_rise)*1e9
  echo "t_decide_ns = $&t_decide"
end

* previous decision, measured decision and its hold through the input step and the reset
let before = strobe2 - 1e-9
let settled = strobe2 + 1.9e-9
let moved = strobe2 + 5e-9
let reset = strobe3 - 0.2e-9
meas tran p0 find v(outp) at=$&before
meas tran n0 find v(outn) at=$&before
meas tran p1 find v(outp) at=$&settled
meas tran n1 find v(outn) at=$&settled
meas tran p2 find v(outp) at=$&moved
meas tran n2 find v(outn) at=$&moved
meas tran p3 find v(outp) at=$&reset
meas tran n3 find v(outn) at=$&reset
let ok = (p0 lt low)*(n0 gt high)*(p1 gt high)*(n1 lt low)*(p2 gt high)*(n2 lt low)*(p3 gt high)*(n3 lt low)
echo "decision_ok = $&ok"

* kickback before the input moves
let kickp = abs(v(inp) - v(sourcep))
let kickn = abs(v(inn) - v(sourcen))
let kickd = abs(v(inp) - v(inn) - v(sourcep) + v(sourcen))
let move = strobe2 + 2e-9
meas tran kick_p max kickp from=$&strobe2 to=$&move
meas tran kick_n max kickn from=$&strobe2 to=$&move
meas tran kick_d max kickd from=$&strobe2 to=$&move
let kickback = kick_p
if kick_n > kickback
  let kickback = kick_n
end
let kickback_mv = kickback*1e3
let kickback_diff = kick_d*1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff"

* input pair headroom halfway through the integration
meas tran vt_input find v(replica) at=$&strobe2
meas tran halfway when v(xdut.drainp)=$&threshold fall=1 from=$&strobe2
meas tran gate_mid find v(inp) at=halfway
meas tran tail_mid find v(xdut.tail) at=halfway
let overdrive = (gate_mid - tail_mid - vt_input)*1e3
echo "vt_input_v = $&vt_input"
echo "overdrive_mv = $&overdrive"

* power over the measured period
meas tran isupply avg i(vdda) from=$&strobe2 to=$&strobe3
let power = -isupply*supply*1e6
echo "power_uw = $&power"

* input-referred offset, by bisection on the first decision
* Each trial ends 1.9 ns after the first strobe, before the stimulus moves, and the latch is
* reset while CLK is low, so every trial starts from the same state. The shifts add to the
* -10 mV that the stimulus holds there. The search runs only if -50 and +50 mV give
* opposite decisions (flips is 1 for a high decision at -50 mV plus 2 for one at +50 mV).
* The trials take a 20 ps largest step, which moved no offset by more than one 24 uV bisection
* step from 2 ps. At 50 ps two of three samples moved by two steps.
set lower = -50e-3
set upper = 50e-3
set flips = 0
foreach trial $lower $upper
  let shift = ($trial + 10e-3)/2
  let opposite = -shift
  alter vshiftp dc = $&shift
  alter vshiftn dc = $&opposite
  tran 2p 6.9n 0 20p
  meas tran outp_end find v(outp) at=6.9n
  meas tran outn_end find v(outn) at=6.9n
  let flips = $flips + (outp_end gt outn_end)*(1 + ($trial gt 0))
  set flips = "$&flips"
end

if $flips = 2
  set trials = 0
  while $trials < 12
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    let shift = ($middle + 10e-3)/2
    let opposite = -shift
    alter vshiftp dc = $&shift
    alter vshiftn dc = $&opposite
    tran 2p 6.9n 0 20p
    meas tran outp_end find v(outp) at=6.9n
    meas tran outn_end find v(outn) at=6.9n
    if outp_end > outn_end
      set upper = $middle
    else
      set lower = $middle
    end
    let next = $trials + 1
    set trials = "$&next"
  end
  let offset = ($lower + $upper)/2*1e3
  echo "offset_mv = $&offset"
else
  echo "offset search: no threshold between -50 and +50 mV"
end
.endc

.end
