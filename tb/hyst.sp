hostrim hysteresis at codes 0, 16 and 31
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=16
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs dc 0 pwl(0 0 1u 0)     ; VIN - VREF, staircase set in .control

* TRIM CODE, NORMAL MODE
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vtm ctm 0 0

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* The sign-off start-up file selects HSPICE compatibility, and with it every
* point of a dc sweep is solved from scratch and may land on either branch
* inside the band. Trip points therefore come from settled levels of a
* transient staircase, which keeps its branch. It starts 80 mV beyond VREF,
* outside the band, and approaches in 40 us, since a fast 80 mV step makes
* the output overshoot and flip early. A level dwells for more than twice
* the delay at one step of overdrive. The trip lies between the level that
* flipped and the one before. Staircases of 0.2 and 0.02 mV refine a 2 mV
* one, each starting two levels before the level that flipped, since a 0.2 mV
* staircase alone read the hysteresis up to 0.17 mV off a dc sweep.
*
* Trip points are printed in V as VIN - VREF. hyst_mv is the code farthest
* from 15 mV, the middle of the limits.
.control
save v(out) v(vdd)
set count = 0
set worst = 15
set low = 1000
set high = -1000

foreach code 0 16 31
  alterparam code = $code
  reset

  * RISING (1) FROM THE LOW BRANCH, FALLING (-1) FROM THE HIGH BRANCH
  foreach dir 1 -1
    let first = -78m*$dir
    set first = $&first

    foreach stage 1 2 3
      if $stage = 1
        set pitch = 2m
        set levels = 79
        set dwell = 3u
      end
      if $stage = 2
        set pitch = 0.2m
        set levels = 22
        set dwell = 5u
      end
      if $stage = 3
        set pitch = 0.02m
        set levels = 30
        set dwell = 8u
      end

      * STAIRCASE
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

      * LEVEL THAT FLIPPED
      let outn = v(out)/v(vdd)
      if outn[0]*$dir > 0.5*$dir
        echo hyst: code $code started on the wrong branch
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
        echo hyst: code $code flipped before its first level
        quit 1
      end
      let trip = $first + $dir*(flipped - 0.5)*$pitch
      let first = $first + $dir*(flipped - 2)*$pitch
      set trip = $&trip
      set first = $&first
    end

    if $dir > 0
      set rise = $trip
      echo rise_v_c$code = $rise
    else
      set fall = $trip
      echo fall_v_c$code = $fall
    end
  end

  * WORST CODE
  let hyst = 1e3*($rise - $fall)
  set hyst = $&hyst
  echo hyst_mv_c$code = $hyst
  if abs($hyst - 15) > abs($worst - 15)
    set worst = $hyst
  end
  if $hyst < $low
    set low = $hyst
  end
  if $hyst > $high
    set high = $hyst
  end
end

echo hyst_min_mv = $low
echo hyst_max_mv = $high
echo hyst_mv = $worst
.endc
.end
