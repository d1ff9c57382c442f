hostrim trim steps of every code in test mode, for the mismatch record
.include ../../ip/hostrim_analog.spice
.include ../hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs 0                      ; VIN - VREF, set in .control
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Test mode has one solution, so each trip point is bisected on operating
* points instead of swept as in the trimdac bench, which takes a fifth of
* the points. Values are kept in variables as VIN - VREF, because a variable
* holds six digits and every analysis starts a plot of its own.
.control
save v(out) v(vdd)
op
let half = v(vdd) / 2
set threshold = $&half
set previous = 0
set step_max = 0
set step_max_code = 0
set step_min = 1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let supply = 2 * $threshold
  let bit4 = supply * floor($code / 16)
  let bit3 = supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = supply * ($code - 2 * floor($code / 2))
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0

  * BRACKET
  * Code 0 starts from 40 mV below VREF. Later codes start within 0.5 mV of
  * one nominal LSB above the last trip point, and a side that misses moves
  * out by 2 mV.
  if $code = 0
    set low = -0.04
    set high = 0.01
  else
    let low = $predicted - 0.0005
    let high = $predicted + 0.0005
    set low = $&low
    set high = $&high
  end
  set below = 0
  set above = 0
  foreach attempt 1 2 3 4
    if $below = 0
      alter vin dc = $low
      op
      if v(out) < $threshold
        set below = 1
      else
        let low = $low - 0.002
        set low = $&low
      end
    end
    if $above = 0
      alter vin dc = $high
      op
      if v(out) > $threshold
        set above = 1
      else
        let high = $high + 0.002
        set high = $&high
      end
    end
  end
  if $below = 0
    echo trimdac_steps: code $code has no level below its trip point
    quit 1
  end
  if $above = 0
    echo trimdac_steps: code $code has no level above its trip point
    quit 1
  end

  * BISECTION TO 8 UV
  foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13
    let width = $high - $low
    if width > 8u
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
  let trip = ($low + $high) / 2
  set trip = $&trip
  set trip{$code} = $trip

  * STEPS
  if $code > 0
    let step = $trip - $previous
    if step > $step_max
      set step_max = $&step
      set step_max_code = $code
    end
    if step < $step_min
      set step_min = $&step
    end
  end
  set previous = $trip
  let next = $trip + 0.00105
  set predicted = $&next
end

let step_max_mv = 1000 * $step_max
let step_min_mv = 1000 * $step_min
let step_max_code = $step_max_code
let step_msb_mv = 1000 * ($trip16 - $trip15)
let lsb_mv = 1000 * ($trip31 - $trip0) / 31
let range_mv = 1000 * ($trip16 - $trip0)
if $trip31 - $trip16 < $trip16 - $trip0
  let range_mv = 1000 * ($trip31 - $trip16)
end
let trip0_mv = 1000 * $trip0
let trip16_mv = 1000 * $trip16
let trip31_mv = 1000 * $trip31
print step_max_mv step_max_code step_min_mv step_msb_mv lsb_mv range_mv
print trip0_mv trip16_mv trip31_mv
.endc
.end
