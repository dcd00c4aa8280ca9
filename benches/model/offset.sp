model bench: comparator input-referred offset by bisection on one decision

* The inputs sit at the stage-2 output common mode, 0.55 V.
.param period=23.364n first=5n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* strobe
VCLK clk 0 pulse(0 {vddd} {first} 100p 100p {period/2-100p} {period})

* stage-2 outputs through their source impedance, shifted by the search
VSHIFTP sourcep 0 0.55
VSHIFTN sourcen 0 0.55
RSTAGEP sourcep inp 2k
RSTAGEN sourcen inn 2k
CSTAGEP inp 0 0.9p
CSTAGEN inn 0 0.9p

XDUT inp inn clk outp outn vdda 0 comparator

* flip-flop inputs as load
XLOADP capturep capturep_n 0 outp vddd vddd 0 sg13g2_dfrbp_1
XLOADN capturen capturen_n 0 outn vddd vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* Each trial is one decision from reset, 1.9 ns after the strobe. The search runs only if -40 and
* +40 mV give opposite decisions, then halves the interval eleven times (about 40 uV).
* Steps may grow to 50 ps in the 5 ns of reset, and the error control keeps them short while the
* latch regenerates. The offset came out the same at tt, ss_cold and the first mismatch sample.
set lower = -40e-3
set upper = 40e-3
set flips = 0
foreach trial $lower $upper
  let high = 0.55 + $trial/2
  let low = 0.55 - $trial/2
  alter vshiftp dc = $&high
  alter vshiftn dc = $&low
  tran 5p 6.9n 0 50p
  meas tran outp_end find v(outp) at=6.9n
  meas tran outn_end find v(outn) at=6.9n
  let flips = $flips + (outp_end gt outn_end)*(1 + ($trial gt 0))
  set flips = "$&flips"
end

if $flips = 2
  set trials = 0
  while $trials < 11
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    let high = 0.55 + $middle/2
    let low = 0.55 - $middle/2
    alter vshiftp dc = $&high
    alter vshiftn dc = $&low
    tran 5p 6.9n 0 50p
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
  echo "offset search: no threshold between -40 and +40 mV"
end
.endc

.end
