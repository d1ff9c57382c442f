hostrim trim range and largest trim step, all 32 codes in test mode
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Test mode keeps the hysteresis off, so OUT has one solution at each VIN
* and a search by halving may start anywhere. Each code's window is placed
* one nominal LSB above the last trip point.
.control
save v(out) v(vdd) v(vrefs)
op
let supply = v(vdd)
let reference = v(vrefs)
set supply = $&supply
set reference = $&reference
let half = $supply / 2
set threshold = $&half
let start = $reference - 0.04
set predicted = $&start
let wide_low = $reference - 0.05
let wide_high = $reference + 0.05
set wide_low = $&wide_low
set wide_high = $&wide_high
set outside = 0
set previous = 0
set step_max = 0
set step_min = 1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = $supply * floor($code / 16)
  let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0

  * WINDOW, HALVED
  * An op under the kit's HSPICE compatibility costs what one point of a dc
  * sweep does, so halving the window, 8 mV down to 2 uV, takes a quarter of
  * the points that a coarse and a fine sweep took. A trip point outside
  * the window leaves one end of it unmoved; the code is then searched over
  * the whole 100 mV, and a trip point outside that prints no figure.
  if $code = 0
    set low = $wide_low
    set high = $wide_high
  else
    let low = $predicted - 0.003
    let high = $predicted + 0.005
    set low = $&low
    set high = $&high
  end
  set window_low = $low
  set window_high = $high
  repeat 12
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vin dc = $middle
    op
    if v(out) > $threshold
      set high = $middle
    else
      set low = $middle
    end
  end
  if $code = 0
    repeat 4
      let middle = ($low + $high) / 2
      set middle = $&middle
      alter vin dc = $middle
      op
      if v(out) > $threshold
        set high = $middle
      else
        set low = $middle
      end
    end
  end
  if ($low = $window_low) | ($high = $window_high)
    set low = $wide_low
    set high = $wide_high
    repeat 16
      let middle = ($low + $high) / 2
      set middle = $&middle
      alter vin dc = $middle
      op
      if v(out) > $threshold
        set high = $middle
      else
        set low = $middle
      end
    end
  end
  if ($low = $wide_low) | ($high = $wide_high)
    set outside = 1
  end
  let trip = ($low + $high) / 2
  set trip{$code} = $&trip

  if $code > 0
    let step = trip - $previous
    if step > $step_max
      set step_max = $&step
    end
    if step < $step_min
      set step_min = $&step
    end
  end
  set previous = $&trip
  let next = trip + 0.00105
  set predicted = $&next
end

let above = $trip31 - $trip16
let below = $trip16 - $trip0
let range_mv = 1000 * below
if above < below
  let range_mv = 1000 * above
end
let step_max_mv = 1000 * $step_max
let step_min_mv = 1000 * $step_min
let trip0_v = $trip0
let trip16_v = $trip16
let trip31_v = $trip31
if $outside = 0
  print range_mv step_max_mv step_min_mv trip0_v trip16_v trip31_v
else
  echo a trip point lies more than 50 mV from VREF: no figure
end
.endc
.end
