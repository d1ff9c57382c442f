hostrim OUT after a one-code change of TRIM, with VIN near either trip point
.include ../../ip/hostrim_analog.spice
.include ../hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param lower=15 up=1
.param from={lower+1-up} to={lower+up}
.param tc=16u                         ; also set in .control

* SOLVER
* trtol=1 as in the release bench, since every run holds a comparator
* settled close to its trip point.
.option klu trtol=1

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs dc 0 pwl(0 0 1u 0)     ; VIN - VREF, set in .control

* TRIM CODE
* Every bit that differs switches at tc on a 1 ns edge into the kit buffers.
vc4 c4 0 pwl(0 {vdd*floor(from/16)} {tc} {vdd*floor(from/16)} {tc+1n} {vdd*floor(to/16)})
vc3 c3 0 pwl(0 {vdd*(floor(from/8)-2*floor(from/16))} {tc} {vdd*(floor(from/8)-2*floor(from/16))}
+ {tc+1n} {vdd*(floor(to/8)-2*floor(to/16))})
vc2 c2 0 pwl(0 {vdd*(floor(from/4)-2*floor(from/8))} {tc} {vdd*(floor(from/4)-2*floor(from/8))}
+ {tc+1n} {vdd*(floor(to/4)-2*floor(to/8))})
vc1 c1 0 pwl(0 {vdd*(floor(from/2)-2*floor(from/4))} {tc} {vdd*(floor(from/2)-2*floor(from/4))}
+ {tc+1n} {vdd*(floor(to/2)-2*floor(to/4))})
vc0 c0 0 pwl(0 {vdd*(from-2*floor(from/2))} {tc} {vdd*(from-2*floor(from/2))}
+ {tc+1n} {vdd*(to-2*floor(to/2))})

* TM is high for the operating points of the first estimate and low in
* every transient.
vtm ctm 0 dc {vdd} pwl(0 0 1 0)

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Each transient starts 25 mV beyond its level on the side of the state
* under test, ramps to the level by 6 us, dwells 10 us and runs 12 us past
* the change at tc. OUT flipping before tc puts the level beyond the trip
* point of the code in force, and flipping after tc means that the change
* flipped it. Positions count from the centre into the side that keeps the
* state, VIN - VREF = centre + state*position, with state 1 for OUT high
* against the falling trip point and -1 for OUT low against the rising one,
* so that one search serves both.
*
* The trip point is bisected first, in a window about the test-mode trip
* point and 15 mV below it for the falling one. The largest position that
* the change flips is then bisected between the runs so far and the trip
* point plus 16 mV, which must hold. Steps stop at 0.05 and 0.1 mV.
*
* OUT and CO have settled once they stay within 1 % of VDD of their final
* values. A search that fails, cannot bracket or is still moving 2 us before
* the end prints 999 for its figures.
.control
save v(out) v(vdd) v(xfix.xdut.xchannel.co)
set tc = 16u
set tstop = 28u
set reach = 16m
set resolution = 0.1m
set trip_resolution = 0.05m
* repeat takes no variable, so the search loop's 19 is 2 + trip_steps + 1 + 8.
set trip_steps = 8

* TEST-MODE TRIP POINT
op
let half = v(vdd) / 2
set threshold = $&half
alter vin dc = -0.045
op
let below = v(out) lt $threshold
set below = $&below
alter vin dc = 0.045
op
let ends = $below * (v(out) gt $threshold)
set test_bracketed = $&ends
set low = -0.045
set high = 0.045
repeat 11
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vin dc = $middle
  op
  if v(out) gt $threshold
    set high = $middle
  else
    set low = $middle
  end
end
let test_trip = ($low + $high) / 2
set test_trip = $&test_trip
let test_trip_mv = 1e3 * test_trip
print test_trip_mv

foreach state 1 -1
  if $state > 0
    set name = high
    let centre = $test_trip - 15m
    set half_window = 4m
  else
    set name = low
    let centre = $test_trip
    set half_window = 1.5m
  end
  set centre = $&centre
  set failed = 0
  set trip = 0
  if $test_bracketed = 0
    set failed = 1
  end

  * BRACKETS
  * trip_low flipped before the change and trip_high did not. flip is the
  * largest position that flipped, with its settling times when the change
  * flipped it, and hold the smallest that held.
  let value = -$half_window
  set trip_low = $&value
  let value = $half_window
  set trip_high = $&value
  set flip = -1
  set hold = 1
  set settle_flip = 999
  set settle_hold = 999
  set co_settle_flip = 999
  set co_settle_hold = 999
  set excursion_hold = 999
  set after_count = 0
  set disorder = 0
  set runs = 0

  set index = -1
  repeat 19
    let next = $index + 1
    set index = $&next
    set run = 1

    * NEXT POSITION
    if $index = 0
      set position = $trip_low
    end
    if $index = 1
      set position = $trip_high
    end
    if ($index >= 2) and ($index < 2 + $trip_steps)
      let value = ($trip_low + $trip_high) / 2
      set position = $&value
      if $trip_high - $trip_low <= $trip_resolution
        set run = 0
      end
    end
    if $index = 2 + $trip_steps
      let trip = ($trip_low + $trip_high) / 2
      set trip = $&trip
      let value = $trip + $reach
      set position = $&value
      if $hold <= $position
        set run = 0
      end
    end
    if $index > 2 + $trip_steps
      let value = ($flip + $hold) / 2
      set position = $&value
      if $hold - $flip <= $resolution
        set run = 0
      end
    end
    if $failed > 0
      set run = 0
    end
    if $run > 0
      * TRANSIENT AT THE POSITION
      let level = $centre + $state * $position
      let start = level + $state * 25m
      let pw = vector(6)
      let pw[0] = 0
      let pw[1] = start
      let pw[2] = 1u
      let pw[3] = start
      let pw[4] = 6u
      let pw[5] = level
      alter @vin[pwl] = pw
      tran 10n $tstop 0 50n
      let next = $runs + 1
      set runs = $&next

      * OUTCOME
      let outn = v(out) / v(vdd)
      let last = length(outn) - 1
      let initial = outn[0] gt 0.5
      let expected = $state gt 0
      let before = vecmax((time le $tc) * abs(outn - outn[0])) gt 0.5
      let flipped = (outn[last] gt 0.5) ne initial
      let away = (abs(outn - outn[last]) gt 0.01) * (time gt $tc)
      let moved = vecmax(away * time)
      let settle = 1e6 * (moved - $tc) * (moved gt $tc)
      let crossing = abs(outn - outn[0]) gt 0.5
      let edge = 1e6 * vecmin(crossing * time + (1 - crossing) * 1)
      let co = v(xfix.xdut.xchannel.co) / v(vdd)
      let co_away = (abs(co - co[last]) gt 0.01) * (time gt $tc)
      let co_moved = vecmax(co_away * time)
      let co_settle = 1e6 * (co_moved - $tc) * (co_moved gt $tc)
      let vout = v(out)
      let excursion = 1e3 * vecmax((time gt $tc) * abs(vout - vout[last]))
      let unsettled = (moved gt ($tstop - 2u)) or (co_moved gt ($tstop - 2u))
      set initial = $&initial
      set expected = $&expected
      set edge = $&edge
      set co_settle = $&co_settle
      set excursion = $&excursion
      set before = $&before
      set flipped = $&flipped
      set settle = $&settle
      set unsettled = $&unsettled
      if ($initial <> $expected) or ($unsettled > 0)
        set failed = 1
      end
      if ($index < 2) and ($before <> 1 - $index)
        set failed = 1
      end
      if ($index = 2 + $trip_steps) and ($flipped > 0)
        set failed = 1
      end
      echo run $index, OUT $name at $position V: before $before, flipped $flipped, edge at $edge us, OUT settled after $settle us, CO after $co_settle us, OUT moved $excursion mV

      * BRACKETS
      if $failed = 0
        if $before > 0
          if $position > $trip_low
            set trip_low = $position
          end
        else
          if $position < $trip_high
            set trip_high = $position
          end
        end
        if $flipped > 0
          if $position > $hold
            set disorder = 1
          end
          if $position > $flip
            set flip = $position
            set settle_flip = $settle
            set co_settle_flip = $co_settle
            if $before > 0
              set settle_flip = 999
              set co_settle_flip = 999
            end
          end
          if $before = 0
            let next = $after_count + 1
            set after_count = $&next
          end
        else
          if $position < $flip
            set disorder = 1
          end
          if $position < $hold
            set hold = $position
            set settle_hold = $settle
            set co_settle_hold = $co_settle
            set excursion_hold = $excursion
          end
        end
      end
    end
  end

  * FIGURES
  * Distances are in mV from the trip point of the code in force, and the
  * trip point itself is VIN - VREF in mV.
  let trip_mv = 1e3 * ($centre + $state * $trip)
  let flip_mv = 1e3 * ($flip - $trip)
  let hold_mv = 1e3 * ($hold - $trip)
  let trip_width_mv = 1e3 * ($trip_high - $trip_low)
  set settle_flip_us = $settle_flip
  set settle_hold_us = $settle_hold
  set excursion_hold_mv = $excursion_hold
  set co_settle_flip_us = $co_settle_flip
  set co_settle_hold_us = $co_settle_hold
  if $failed > 0
    let trip_mv = 999
    let flip_mv = 999
    let hold_mv = 999
    set settle_flip_us = 999
    set settle_hold_us = 999
    set excursion_hold_mv = 999
    set co_settle_flip_us = 999
    set co_settle_hold_us = 999
  end
  echo trip_{$name}_mv = $&trip_mv
  echo trip_width_{$name}_mv = $&trip_width_mv
  echo flip_{$name}_mv = $&flip_mv
  echo hold_{$name}_mv = $&hold_mv
  echo flips_by_change_{$name} = $after_count
  echo settle_flip_{$name}_us = $settle_flip_us
  echo settle_hold_{$name}_us = $settle_hold_us
  echo excursion_hold_{$name}_mv = $excursion_hold_mv
  echo co_settle_flip_{$name}_us = $co_settle_flip_us
  echo co_settle_hold_{$name}_us = $co_settle_hold_us
  echo disorder_{$name} = $disorder
  echo failed_{$name} = $failed
  echo runs_{$name} = $runs
end
.endc
.end
