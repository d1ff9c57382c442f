hostrim rising trip point at 1.62 and 1.98 V supply, code 16
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param supply=1.62                    ; the corner's vdd is not used
vdd vdd 0 {supply}
vref vrefs 0 {vref}
vin vins vrefs dc 0 pwl(0 0 1u 0)     ; VIN - VREF, staircase set in .control

* CODE 16, NORMAL MODE
vc4 c4 0 {supply}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 0

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Under the HSPICE compatibility of the sign-off start-up file a dc sweep
* solves every point from scratch and can land on the high branch inside the
* band, so the trip comes from settled levels of a transient staircase that
* keeps the low branch. It starts at VREF - 80 mV, below the band, and
* approaches in 40 us to avoid the overshoot of a fast step. Staircases of
* 2, 0.2 and 0.02 mV each start two levels below the level that flipped in
* the one before. Trip points are printed in V as VIN - VREF.
.control
save v(out) v(vdd)
set count = 0

foreach supply 1.62 1.98
  alterparam supply = $supply
  reset
  set first = -78m

  foreach stage 1 2 3
    if $stage = 1
      set pitch = 2m
      set levels = 60
      set dwell = 3u
    end
    if $stage = 2
      set pitch = 0.2m
      set levels = 22
      set dwell = 5u
    end
    if $stage = 3
      set pitch = 0.02m
      set levels = 22
      set dwell = 8u
    end

    * STAIRCASE
    let pw = vector(4*$levels + 4)
    let pw[1] = -80m
    let pw[2] = 1u
    let pw[3] = -80m
    let k = 0
    while k < $levels
      let pw[4*k+4] = 41u + k*$dwell + 200n
      let pw[4*k+5] = $first + k*$pitch
      let pw[4*k+6] = 41u + (k+1)*$dwell
      let pw[4*k+7] = $first + k*$pitch
      let k = k + 1
    end
    alter @vin[pwl] = pw
    let tstop = 41u + $levels*$dwell
    set tstop = $&tstop
    tran 10n $tstop 0 0.5u

    * LEVEL THAT FLIPPED
    let outn = v(out)/v(vdd)
    if outn[0] > 0.5
      echo psr: the staircase at $supply V started on the high branch
      quit 1
    end
    let next = $count + 1
    set count = $&next
    meas tran flip$count when outn=0.5 rise=1
    let flipped = floor((flip$count - 41u)/$dwell)
    if flipped < 1
      echo psr: the staircase at $supply V flipped before its first level
      quit 1
    end
    let trip = $first + (flipped - 0.5)*$pitch
    let first = $first + (flipped - 2)*$pitch
    set trip = $&trip
    set first = $&first
  end

  if $supply < 1.8
    set trip_low = $trip
    echo trip_v_1v62 = $trip
  else
    set trip_high = $trip
    echo trip_v_1v98 = $trip
  end
end

let shift = 1e3*abs($trip_high - $trip_low)
set shift = $&shift
echo trip_shift_mv = $shift
.endc
.end
