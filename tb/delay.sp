hostrim propagation delay at codes 0, 16 and 31, and at 0.05 LSB overdrive
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=16 testmode=0
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs dc 0 pwl(0 0 1u 0)     ; VIN - VREF, waveform set in .control

* TRIM CODE AND MODE
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vtm ctm 0 {vdd*testmode}

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Under the HSPICE compatibility of the sign-off start-up file a dc sweep
* solves every point from scratch and loses the branch inside the band, so
* normal-mode trip points come from settled levels of transient staircases
* of 2 and 0.2 mV. Each starts 80 mV beyond VREF, outside the band, and
* approaches in 40 us to avoid the overshoot of a fast step. Test mode has
* one branch, and its trip for the small overdrive comes from ops, each
* solved afresh as a dc point is, halving 80 mV around VREF 16 times to
* 1.2 uV; a trip outside those 80 mV prints no figure. A delay runs from VIN at the pin, after the 100 kOhm,
* crossing the trip to OUT crossing VDD/2. Trip points are printed in V as
* VIN - VREF.
.control
save v(out) v(vdd) v(xfix.vin) v(vrefs)
set count = 0
set worst = 0

foreach code 0 16 31
  alterparam code = $code
  reset

  * TRIP POINTS, RISING (1) AND FALLING (-1)
  foreach dir 1 -1
    let first = -78m*$dir
    set first = $&first
    set pitch = 2m
    set levels = 79
    set dwell = 3u

    foreach stage coarse fine
      let pw = vector(4*$levels + 4)
      let pw[1] = -80m*$dir
      let pw[2] = 1u
      let pw[3] = -80m*$dir
      let k = 0
      while k < $levels
        let pw[4*k+4] = 41u + k*$dwell + 200n
        let pw[4*k+5] = $first + $dir*k*$pitch
        let pw[4*k+6] = 41u + (k+1)*$dwell
        let pw[4*k+7] = $first + $dir*k*$pitch
        let k = k + 1
      end
      alter @vin[pwl] = pw
      let tstop = 41u + $levels*$dwell
      set tstop = $&tstop
      tran 10n $tstop 0 0.5u

      let outn = v(out)/v(vdd)
      if outn[0]*$dir > 0.5*$dir
        echo delay: code $code started on the wrong branch
        quit 1
      end
      let next = $count + 1
      set count = $&next
      if $dir > 0
        meas tran flip$count when outn=0.5 rise=1
      else
        meas tran flip$count when outn=0.5 fall=1
      end
      let flipped = floor((flip$count - 41u)/$dwell)
      if flipped < 1
        echo delay: code $code flipped before its first level
        quit 1
      end
      let trip = $first + $dir*(flipped - 0.5)*$pitch
      let first = $first + $dir*(flipped - 2)*$pitch
      set trip = $&trip
      set first = $&first
      set pitch = 0.2m
      set levels = 22
      set dwell = 5u
    end

    if $dir > 0
      set rise = $trip
      echo rise_v_c$code = $rise
    else
      set fall = $trip
      echo fall_v_c$code = $fall
    end
  end

  * 10 MV PAST THE TRIP FROM 30 MV BEYOND THE OTHER ONE
  foreach dir 1 -1
    if $dir > 0
      let start = $fall - 30m
      let final = $rise + 10m
      set trip = $rise
    else
      let start = $rise + 30m
      let final = $fall - 10m
      set trip = $fall
    end
    let pw = vector(6)
    let pw[1] = start
    let pw[2] = 200n
    let pw[3] = start
    let pw[4] = 210n
    let pw[5] = final
    alter @vin[pwl] = pw

    * The operating point takes the source's dc value, not the waveform's
    * first level, so the channel would start balanced at VIN = VREF.
    set level = $&start
    alter vin dc = $level
    tran 0.1n 2u 0 1n

    let outn = v(out)/v(vdd)
    let vinp = v(xfix.vin) - v(vrefs)
    let next = $count + 1
    set count = $&next
    if $dir > 0
      meas tran pin$count when vinp=$trip rise=1
      meas tran edge$count when outn=0.5 rise=1
    else
      meas tran pin$count when vinp=$trip fall=1
      meas tran edge$count when outn=0.5 fall=1
    end
    let tpd = 1e9*(edge$count - pin$count)
    set tpd = $&tpd
    if $dir > 0
      echo tpd_rise_ns_c$code = $tpd
    else
      echo tpd_fall_ns_c$code = $tpd
    end
    if $tpd > $worst
      set worst = $tpd
    end
  end
end

* TEST-MODE TRIP AT CODE 16
alterparam code = 16
alterparam testmode = 1
reset
op
let half = v(vdd) / 2
set threshold = $&half
set low = -40m
set high = 40m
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
set inside = 1
if ($low = -40m) | ($high = 40m)
  set inside = 0
end
let trip_tm_v = ($low + $high) / 2
let final = trip_tm_v + 0.05m
let start = trip_tm_v - 30m
set final = $&final
set start = $&start
set trip = $&trip_tm_v

* 0.05 LSB FROM THE RAILED STATE
* OUT gets 80 us, more than the 64 us that the search waits for a bit.
let pw = vector(6)
let pw[1] = $start
let pw[2] = 5u
let pw[3] = $start
let pw[4] = 5u + 10n
let pw[5] = $final
alter @vin[pwl] = pw
tran 10n 85u 0 50n
let outn = v(out)/v(vdd)
let vinp = v(xfix.vin) - v(vrefs)
meas tran pin_small when vinp=$trip rise=1
meas tran edge_small when outn=0.5 rise=1
let tpd_small_us = 1e6*(edge_small - pin_small)
if $inside = 1
  print tpd_small_us
else
  echo the test-mode trip lies more than 40 mV from VREF: no figure
end

echo tpd_ns = $worst
.endc
.end
